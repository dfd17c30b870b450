* DRIVERS
* Ideal sources with 100 ps edges feed two inverters on the rail of each signal.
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

* PRE's edges move by skew against WLE's, late when positive.
.param skew=0
vpre pre_src 0 pwl(0 {vaon} {s0+tpre+skew} {vaon} {s0+tpre+skew+edge} 0 {s1+skew} 0 {s1+skew+edge} {vaon}
+ {s1+tpre+skew} {vaon} {s1+tpre+skew+edge} 0 {s2+skew} 0 {s2+skew+edge} {vaon} {s2+tpre+skew} {vaon}
+ {s2+tpre+skew+edge} 0 {s2+tacc+skew} 0 {s2+tacc+skew+edge} {vaon})
vwle wle_src 0 pwl(0 0 {t0} 0 {t0+edge} {vaon} {tb-tdec/2} {vaon} {tb-tdec/2+edge} 0
+ {s0+tpre} 0 {s0+tpre+edge} {vaon} {s0+tpre+twl} {vaon} {s0+tpre+twl+edge} 0
+ {s1+tpre} 0 {s1+tpre+edge} {vaon} {s1+tpre+twl} {vaon} {s1+tpre+twl+edge} 0
+ {s2+tpre} 0 {s2+tpre+edge} {vaon} {s2+tpre+twl} {vaon} {s2+tpre+twl+edge} 0)
vwe we_src 0 pwl(0 0 {s0} 0 {s0+edge} {vaon} {s2} {vaon} {s2+edge} 0)
vfast fast_src 0 {fastpin}

* ADDRESS AND DATA
* Row 15 column 0, with A1 and A3 stepped while WLE is held high for the decoder path.
* The data for each access changes one tick after PRE falls.
va1 a1_src 0 pwl(0 {vcore} {t0+tdec} {vcore} {t0+tdec+edge} 0 {t0+4*tdec} 0 {t0+4*tdec+edge} {vcore})
va3 a3_src 0 pwl(0 {vcore} {t0+2*tdec} {vcore} {t0+2*tdec+edge} 0 {t0+3*tdec} 0 {t0+3*tdec+edge} {vcore})
vd d_src 0 pwl(0 0 {s0+tpre+tick} 0 {s0+tpre+tick+edge} {vcore})

.include $ROOT/bench/column_circuit.inc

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
* Timed from the earlier phase edge at the pins, so that a late PRE still shows the overlap.
meas tran tprefall when v(pre)=$&pinhalf fall=1
let tpgstart = min(tprefall, twle0)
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
