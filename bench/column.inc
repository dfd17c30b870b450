.include $ROOT/spice/cb_decoder.spice
.include $ROOT/spice/cb_colslice.spice

* DRIVERS
* Ideal sources with 100 ps edges feed two inverters on the rail of each signal.
* PRE and WLE end in a wordline driver, as the sequencer buffers them for the whole macro.
vaon aon 0 {vdd}
vcore core 0 {vcore}
.param edge=100p

.param t0=2n
.param tb={t0+5*tdec}
.param tacc={tpre+twl+tlat}
.param s0={tb}
.param s1={tb+tacc}
.param s2={tb+2*tacc}
.param tend={tb+3*tacc+tpre}

vpre pre_src 0 pwl(0 {vdd} {s0+tpre} {vdd} {s0+tpre+edge} 0 {s1} 0 {s1+edge} {vdd}
+ {s1+tpre} {vdd} {s1+tpre+edge} 0 {s2} 0 {s2+edge} {vdd} {s2+tpre} {vdd} {s2+tpre+edge} 0
+ {s2+tacc} 0 {s2+tacc+edge} {vdd})
vwle wle_src 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {tb-tdec/2} {vdd} {tb-tdec/2+edge} 0
+ {s0+tpre} 0 {s0+tpre+edge} {vdd} {s0+tpre+twl} {vdd} {s0+tpre+twl+edge} 0
+ {s1+tpre} 0 {s1+tpre+edge} {vdd} {s1+tpre+twl} {vdd} {s1+tpre+twl+edge} 0
+ {s2+tpre} 0 {s2+tpre+edge} {vdd} {s2+tpre+twl} {vdd} {s2+tpre+twl+edge} 0)
vwe we_src 0 pwl(0 0 {s0} 0 {s0+edge} {vdd} {s2} {vdd} {s2+edge} 0)
vfast fast_src 0 {fastpin}
xdpre1 pre_src pre_n aon 0 cb_inv
xdpre2 pre_n pre aon 0 cb_wldrv
xdwle1 wle_src wle_n aon 0 cb_inv
xdwle2 wle_n wle aon 0 cb_wldrv
xdwe1 we_src we_n aon 0 cb_inv
xdwe2 we_n we aon 0 cb_inv
xdfast1 fast_src fast_n aon 0 cb_inv
xdfast2 fast_n fast aon 0 cb_inv

* ADDRESS AND DATA
* Row 15 column 0, with A1 and A3 stepped while WLE is held high for the decoder path.
* The data for each access changes one tick after PRE falls.
va1 a1_src 0 pwl(0 {vcore} {t0+tdec} {vcore} {t0+tdec+edge} 0 {t0+4*tdec} 0 {t0+4*tdec+edge} {vcore})
va3 a3_src 0 pwl(0 {vcore} {t0+2*tdec} {vcore} {t0+2*tdec+edge} 0 {t0+3*tdec} 0 {t0+3*tdec+edge} {vcore})
vd d_src 0 pwl(0 0 {s0+tpre+tick} 0 {s0+tpre+tick+edge} {vcore})
xda1a a1_src a1_n core 0 cb_inv
xda1b a1_n a1p core 0 cb_inv
xda3a a3_src a3_n core 0 cb_inv
xda3b a3_n a3p core 0 cb_inv
xdda d_src d_n core 0 cb_inv
xddb d_n dp core 0 cb_inv
xla0 0 la0 pre core 0 cb_inlatch
xla1 a1p la1 pre core 0 cb_inlatch
xla2 core la2 pre core 0 cb_inlatch
xla3 a3p la3 pre core 0 cb_inlatch
xla4 core la4 pre core 0 cb_inlatch
xld dp ld pre core 0 cb_inlatch

* DECODER AND WORDLINE LOADS
* The six columns outside the slice load each wordline with 12 access gates, about 6 fF.
xdec la1 la2 la3 la4 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 core 0 cb_decoder
xcwl0 wl0 0 cparasitic c=16f
xcwl1 wl1 0 cparasitic c=16f
xcwl2 wl2 0 cparasitic c=16f
xcwl3 wl3 0 cparasitic c=16f
xcwl4 wl4 0 cparasitic c=16f
xcwl5 wl5 0 cparasitic c=16f
xcwl6 wl6 0 cparasitic c=16f
xcwl7 wl7 0 cparasitic c=16f
xcwl8 wl8 0 cparasitic c=16f
xcwl9 wl9 0 cparasitic c=16f
xcwl10 wl10 0 cparasitic c=16f
xcwl11 wl11 0 cparasitic c=16f
xcwl12 wl12 0 cparasitic c=16f
xcwl13 wl13 0 cparasitic c=16f
xcwl14 wl14 0 cparasitic c=16f
xcwl15 wl15 0 cparasitic c=16f

* SLICE AND ITS COLUMNS
xs bl0 blb0 bl1 blb1 wl15 pre fast la0 ld we wle q core 0 cb_colslice
xcq q 0 cparasitic c=10f
xcbl0 bl0 0 cparasitic c=12f
xcblb0 blb0 0 cparasitic c=12f
xcbl1 bl1 0 cparasitic c=12f
xcblb1 blb1 0 cparasitic c=12f
xc0_0 bl0 blb0 wl0 core 0 cb_bitcell
xc0_1 bl1 blb1 wl0 core 0 cb_bitcell
xc1_0 bl0 blb0 wl1 core 0 cb_bitcell
xc1_1 bl1 blb1 wl1 core 0 cb_bitcell
xc2_0 bl0 blb0 wl2 core 0 cb_bitcell
xc2_1 bl1 blb1 wl2 core 0 cb_bitcell
xc3_0 bl0 blb0 wl3 core 0 cb_bitcell
xc3_1 bl1 blb1 wl3 core 0 cb_bitcell
xc4_0 bl0 blb0 wl4 core 0 cb_bitcell
xc4_1 bl1 blb1 wl4 core 0 cb_bitcell
xc5_0 bl0 blb0 wl5 core 0 cb_bitcell
xc5_1 bl1 blb1 wl5 core 0 cb_bitcell
xc6_0 bl0 blb0 wl6 core 0 cb_bitcell
xc6_1 bl1 blb1 wl6 core 0 cb_bitcell
xc7_0 bl0 blb0 wl7 core 0 cb_bitcell
xc7_1 bl1 blb1 wl7 core 0 cb_bitcell
xc8_0 bl0 blb0 wl8 core 0 cb_bitcell
xc8_1 bl1 blb1 wl8 core 0 cb_bitcell
xc9_0 bl0 blb0 wl9 core 0 cb_bitcell
xc9_1 bl1 blb1 wl9 core 0 cb_bitcell
xc10_0 bl0 blb0 wl10 core 0 cb_bitcell
xc10_1 bl1 blb1 wl10 core 0 cb_bitcell
xc11_0 bl0 blb0 wl11 core 0 cb_bitcell
xc11_1 bl1 blb1 wl11 core 0 cb_bitcell
xc12_0 bl0 blb0 wl12 core 0 cb_bitcell
xc12_1 bl1 blb1 wl12 core 0 cb_bitcell
xc13_0 bl0 blb0 wl13 core 0 cb_bitcell
xc13_1 bl1 blb1 wl13 core 0 cb_bitcell
xc14_0 bl0 blb0 wl14 core 0 cb_bitcell
xc14_1 bl1 blb1 wl14 core 0 cb_bitcell

* The far cell of column 0 starts at 1, so the first write pulls BL0 from the rail.
.ic v(xs.xcell0.q)={vcore} v(xs.xcell0.qb)=0

.option method=gear
.tran {tstep} {tend}

.control
save v(core) v(aon) v(wle) v(pre) v(la1) v(la3) v(wl10) v(wl14) v(wl15) v(bl0) v(blb0) v(q) v(xs.xpre0.pg1) v(xs.xpre0.pg2)
run
let vc = v(core)[0]
let va = v(aon)[0]
let half = vc/2
let low = 0.1*vc
let high = 0.9*vc
let pinhalf = va/2

* DECODER PATH
meas tran d1a trig v(la1) val=$&half fall=1 targ v(wl15) val=$&half fall=1
meas tran d1b trig v(la1) val=$&half fall=1 targ v(wl14) val=$&half rise=1
meas tran d2a trig v(la3) val=$&half fall=1 targ v(wl14) val=$&half fall=1
meas tran d2b trig v(la3) val=$&half fall=1 targ v(wl10) val=$&half rise=1
meas tran d3a trig v(la3) val=$&half rise=1 targ v(wl10) val=$&half fall=1
meas tran d3b trig v(la3) val=$&half rise=1 targ v(wl14) val=$&half rise=2
meas tran d4a trig v(la1) val=$&half rise=1 targ v(wl14) val=$&half fall=2
meas tran d4b trig v(la1) val=$&half rise=1 targ v(wl15) val=$&half rise=2
compose dpath values $&d1a $&d1b $&d2a $&d2b $&d3a $&d3b $&d4a $&d4b
let tdecoder = vecmax(dpath)

* EDGES AT THE PINS
meas tran twle0 when v(wle)=$&pinhalf rise=2
meas tran twle1 when v(wle)=$&pinhalf rise=3
meas tran twle2 when v(wle)=$&pinhalf rise=4
meas tran tpre1 when v(pre)=$&pinhalf rise=1
meas tran tpre2 when v(pre)=$&pinhalf rise=2

* WRITE DISCHARGE, WLE PIN TO 10% AT THE FAR CELL
meas tran tw0 when v(bl0)=$&low fall=1 td=$&twle0
meas tran tw1 when v(blb0)=$&low fall=1 td=$&twle1
let twrite = max(tw0 - twle0, tw1 - twle1)

* RESTORE, PRE PIN TO 90% AT THE FAR END
meas tran tr0 when v(bl0)=$&high rise=1 td=$&tpre1
meas tran tr1 when v(blb0)=$&high rise=1 td=$&tpre2
let trestore = max(tr0 - tpre1, tr1 - tpre2)

* READ, WLE PIN TO Q AT 90%
meas tran trd when v(q)=$&high rise=1 td=$&twle2
let rd = trd - twle2

* PRECHARGE OFF AHEAD OF THE WORDLINE
* Both legs must be off, so the lower of the two gates is taken.
let pgmin = 0.5*(v(xs.xpre0.pg1) + v(xs.xpre0.pg2) - abs(v(xs.xpre0.pg1) - v(xs.xpre0.pg2)))
meas tran tpgstart when v(pre)=$&pinhalf fall=1
meas tran tpgoff when pgmin=$&high rise=1 td=$&tpgstart
meas tran twlon when v(wl15)=$&low rise=1 td=$&tpgstart

let restore_ratio = trestore/tdecoder
let write_ratio = twrite/tdecoder
let decoder_ns = tdecoder*1e9
let restore_ns = trestore*1e9
let write_ns = twrite*1e9
let read_ns = rd*1e9
let precharge_margin_ns = (twlon - tpgoff)*1e9
echo "decoder_ns = $&decoder_ns"
echo "restore_ns = $&restore_ns"
echo "write_ns = $&write_ns"
echo "read_ns = $&read_ns"
echo "restore_ratio = $&restore_ratio"
echo "write_ratio = $&write_ratio"
echo "precharge_margin_ns = $&precharge_margin_ns"
.endc
