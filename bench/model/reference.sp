* Cutover-Bank model reference: far-row read on the column circuit, WLE pin to Q
.include @HEADER@
.include @CELLS@
.include @MODE@

* DRIVERS
* The column benches' accesses (write 0, write 1, read) with the address held on
* row 15 from the start, so that no decoder step runs ahead of them.
vaon aon 0 {vaon}
vcore core 0 {vcore}
.param edge=100p
.param t0=2n
.param tacc={tpre+twl+tlat}
.param s0={t0+tpre}
.param s1={s0+tacc}
.param s2={s0+2*tacc}
.param tend={s0+3*tacc+tpre}

vpre pre_src 0 pwl(0 {vaon} {s0+tpre} {vaon} {s0+tpre+edge} 0 {s1} 0 {s1+edge} {vaon}
+ {s1+tpre} {vaon} {s1+tpre+edge} 0 {s2} 0 {s2+edge} {vaon} {s2+tpre} {vaon} {s2+tpre+edge} 0
+ {s2+tacc} 0 {s2+tacc+edge} {vaon})
vwle wle_src 0 pwl(0 0 {s0+tpre} 0 {s0+tpre+edge} {vaon} {s0+tpre+twl} {vaon} {s0+tpre+twl+edge} 0
+ {s1+tpre} 0 {s1+tpre+edge} {vaon} {s1+tpre+twl} {vaon} {s1+tpre+twl+edge} 0
+ {s2+tpre} 0 {s2+tpre+edge} {vaon} {s2+tpre+twl} {vaon} {s2+tpre+twl+edge} 0)
vwe we_src 0 pwl(0 0 {s0} 0 {s0+edge} {vaon} {s2} {vaon} {s2+edge} 0)
vfast fast_src 0 {fastpin}
va1 a1_src 0 {vcore}
va3 a3_src 0 {vcore}
vd d_src 0 pwl(0 0 {s0+tpre+tick} 0 {s0+tpre+tick+edge} {vcore})

.include @CIRCUIT@

.option method=gear
.tran {tstep} {tend}

.control
save v(core) v(aon) v(wle) v(q)
run
let high = 0.9*v(core)[0]
let pinhalf = v(aon)[0]/2
meas tran twle when v(wle)=$&pinhalf rise=3
meas tran tq when v(q)=$&high rise=1 td=$&twle
let read_ns = (tq - twle)*1e9
echo "read_ns = $&read_ns"
.endc
.end
