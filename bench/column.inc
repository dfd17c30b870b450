.include $ROOT/spice/cb_decoder.spice

* DRIVERS
* Ideal sources with 100 ps edges feed two inverters on the rail of each signal.
* PRE and WLE end in a wordline driver, as the sequencer buffers them for the whole macro.
vaon aon 0 {vaon}
vcore core 0 {vcore}
.param edge=100p

.param t0=2n
.param tb={t0+5*tdec}
.param tacc={tpre+twl+tlat}
.param s0={tb}
.param s1={tb+tacc}
.param s2={tb+2*tacc}
.param tend={tb+3*tacc+tpre}

vpre pre_src 0 pwl(0 {vaon} {s0+tpre} {vaon} {s0+tpre+edge} 0 {s1} 0 {s1+edge} {vaon}
+ {s1+tpre} {vaon} {s1+tpre+edge} 0 {s2} 0 {s2+edge} {vaon} {s2+tpre} {vaon} {s2+tpre+edge} 0
+ {s2+tacc} 0 {s2+tacc+edge} {vaon})
vwle wle_src 0 pwl(0 0 {t0} 0 {t0+edge} {vaon} {tb-tdec/2} {vaon} {tb-tdec/2+edge} 0
+ {s0+tpre} 0 {s0+tpre+edge} {vaon} {s0+tpre+twl} {vaon} {s0+tpre+twl+edge} 0
+ {s1+tpre} 0 {s1+tpre+edge} {vaon} {s1+tpre+twl} {vaon} {s1+tpre+twl+edge} 0
+ {s2+tpre} 0 {s2+tpre+edge} {vaon} {s2+tpre+twl} {vaon} {s2+tpre+twl+edge} 0)
vwe we_src 0 pwl(0 0 {s0} 0 {s0+edge} {vaon} {s2} {vaon} {s2+edge} 0)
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
* The six columns outside the slice load each wordline with 12 access gates and
* about 6 fF of drawn wire, and the strap from the driver adds about 2 fF.
xdec la1 la2 la3 la4 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 core 0 cb_decoder
xcwl0 wl0 0 cparasitic c=14f
xcwl1 wl1 0 cparasitic c=14f
xcwl2 wl2 0 cparasitic c=14f
xcwl3 wl3 0 cparasitic c=14f
xcwl4 wl4 0 cparasitic c=14f
xcwl5 wl5 0 cparasitic c=14f
xcwl6 wl6 0 cparasitic c=14f
xcwl7 wl7 0 cparasitic c=14f
xcwl8 wl8 0 cparasitic c=14f
xcwl9 wl9 0 cparasitic c=14f
xcwl10 wl10 0 cparasitic c=14f
xcwl11 wl11 0 cparasitic c=14f
xcwl12 wl12 0 cparasitic c=14f
xcwl13 wl13 0 cparasitic c=14f
xcwl14 wl14 0 cparasitic c=14f
xcwl15 wl15 0 cparasitic c=14f

* SLICE AND ITS COLUMNS
xs bl0 blb0 bl1 blb1 wl15 pre fast la0 ld we wle q core 0 cb_colslice
xcq q 0 cparasitic c=10f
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

* CELL STATES
* The far cell of column 0 starts at 1, so the first write pulls BL0 from the rail.
* Its neighbour on the same wordline starts at 0, the complement of the last write,
* and must hold it while column 0 is written. Column 0 stores 0 elsewhere, so no
* cell helps the read of a 1 by leaking on BLB0.
.ic v(xs.xcell0_q)={vcore} v(xs.xcell0_qb)=0
.ic v(xs.xcell1_q)=0 v(xs.xcell1_qb)={vcore}
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vcore} v(xc0_1.q)={vcore} v(xc0_1.qb)=0
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vcore} v(xc1_1.q)={vcore} v(xc1_1.qb)=0
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vcore} v(xc2_1.q)={vcore} v(xc2_1.qb)=0
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vcore} v(xc3_1.q)={vcore} v(xc3_1.qb)=0
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vcore} v(xc4_1.q)={vcore} v(xc4_1.qb)=0
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vcore} v(xc5_1.q)={vcore} v(xc5_1.qb)=0
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vcore} v(xc6_1.q)={vcore} v(xc6_1.qb)=0
.ic v(xc7_0.q)=0 v(xc7_0.qb)={vcore} v(xc7_1.q)={vcore} v(xc7_1.qb)=0
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vcore} v(xc8_1.q)={vcore} v(xc8_1.qb)=0
.ic v(xc9_0.q)=0 v(xc9_0.qb)={vcore} v(xc9_1.q)={vcore} v(xc9_1.qb)=0
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vcore} v(xc10_1.q)={vcore} v(xc10_1.qb)=0
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vcore} v(xc11_1.q)={vcore} v(xc11_1.qb)=0
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vcore} v(xc12_1.q)={vcore} v(xc12_1.qb)=0
.ic v(xc13_0.q)=0 v(xc13_0.qb)={vcore} v(xc13_1.q)={vcore} v(xc13_1.qb)=0
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vcore} v(xc14_1.q)={vcore} v(xc14_1.qb)=0

.option method=gear
.tran {tstep} {tend}

.control
save v(core) v(aon) v(wle) v(pre) v(la1) v(la3) v(wl10) v(wl14) v(wl15) v(bl0) v(blb0) v(q) v(xs.xpre0_pg1) v(xs.xpre0_pg2)
+ v(xs.xcell1_q) v(xs.xcell1_qb)
run
let vc = v(core)[0]
let va = v(aon)[0]
let half = vc/2
let low = 0.1*vc
let high = 0.9*vc
let pinhalf = va/2

* DECODER PATH
* Only a wordline rising counts, because WLE is low whenever the address moves
* in an access. The deselect paths are printed apart.
meas tran d1b trig v(la1) val=$&half fall=1 targ v(wl14) val=$&half rise=1
meas tran d2b trig v(la3) val=$&half fall=1 targ v(wl10) val=$&half rise=1
meas tran d3b trig v(la3) val=$&half rise=1 targ v(wl14) val=$&half rise=2
meas tran d4b trig v(la1) val=$&half rise=1 targ v(wl15) val=$&half rise=2
meas tran d1a trig v(la1) val=$&half fall=1 targ v(wl15) val=$&half fall=1
meas tran d2a trig v(la3) val=$&half fall=1 targ v(wl14) val=$&half fall=1
meas tran d3a trig v(la3) val=$&half rise=1 targ v(wl10) val=$&half fall=1
meas tran d4a trig v(la1) val=$&half rise=1 targ v(wl14) val=$&half fall=2
compose selpath values $&d1b $&d2b $&d3b $&d4b
compose deselpath values $&d1a $&d2a $&d3a $&d4a
let tdecoder = vecmax(selpath)
let tdeselect = vecmax(deselpath)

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
let pgmin = 0.5*(v(xs.xpre0_pg1) + v(xs.xpre0_pg2) - abs(v(xs.xpre0_pg1) - v(xs.xpre0_pg2)))
meas tran tpgstart when v(pre)=$&pinhalf fall=1
meas tran tpgoff when pgmin=$&high rise=1 td=$&tpgstart
meas tran twlon when v(wl15)=$&low rise=1 td=$&tpgstart

* HALF-SELECTED NEIGHBOUR
* Sampled as each access ends; a 1 there is a lost 0.
let halfselect_errors = 0
meas tran hq1 find v(xs.xcell1_q) at=$&tpre1
meas tran hqb1 find v(xs.xcell1_qb) at=$&tpre1
meas tran hq2 find v(xs.xcell1_q) at=$&tpre2
meas tran hqb2 find v(xs.xcell1_qb) at=$&tpre2
let last = length(time) - 1
let hq3 = v(xs.xcell1_q)[last]
let hqb3 = v(xs.xcell1_qb)[last]
let halfselect_errors = (hq1 gt hqb1) + (hq2 gt hqb2) + (hq3 gt hqb3)

let restore_ratio = trestore/tdecoder
let write_ratio = twrite/tdecoder
let decoder_ns = tdecoder*1e9
let deselect_ns = tdeselect*1e9
let restore_ns = trestore*1e9
let write_ns = twrite*1e9
let read_ns = rd*1e9
let precharge_margin_ns = (twlon - tpgoff)*1e9
echo "decoder_ns = $&decoder_ns"
echo "deselect_ns = $&deselect_ns"
echo "restore_ns = $&restore_ns"
echo "write_ns = $&write_ns"
echo "read_ns = $&read_ns"
echo "restore_ratio = $&restore_ratio"
echo "write_ratio = $&write_ratio"
echo "precharge_margin_ns = $&precharge_margin_ns"
echo "halfselect_errors = $&halfselect_errors"
.endc
