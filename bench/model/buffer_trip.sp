* Cutover-Bank model run: output buffer trip point
.include @HEADER@
.include @CELLS@
.include @MODE@

vcore core 0 {vcore}
vin dlb 0 {vcore}
xout dlb q core 0 cb_dout
xcq q 0 cparasitic c=10f

.control
dc vin 0 1.4 1m
meas dc trip when v(q)=v(dlb)
echo "trip_v = $&trip"
.endc
.end
