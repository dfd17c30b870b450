* Cutover-Bank macro standby current on the low-mode rail
* The crossings run this bench with other rails through these parameters.
.param vaon={vdd}
.param vidle={vlow}
.param fastpin=0
.include $ROOT/bench/idle.inc

.control
save i(vcore)
run
meas tran icore avg i(vcore) from=100n to=200n
let leakage_na = -icore*1e9
echo "leakage_na = $&leakage_na"
.endc
.end
