* Cutover-Bank model run: output buffer from DLB at its trip to Q at 90%
.include @HEADER@
.include @CELLS@
.include @MODE@

* DLB replays the edge of the column run, timed from its trip crossing at t0,
* and runs on to 0 at its last slope.
.param t0=5n
vcore core 0 {vcore}
vin dlb 0 pwl(0 {vcore} @DLB_PWL@)
xout dlb q core 0 cb_dout
xcq q 0 cparasitic c=10f

.tran 2p {t0+@DLB_END@+5n}

.control
run
let vc = v(core)[0]
let high = 0.9*vc
meas tran tin when v(dlb)=@TRIP@ fall=1
meas tran tq when v(q)=$&high rise=1
let buffer_ns = (tq - tin)*1e9
echo "buffer_ns = $&buffer_ns"
.endc
.end
