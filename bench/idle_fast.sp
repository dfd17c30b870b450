* Cutover-Bank macro idle current in fast mode
* FAST is high, so every first stage on PRE and FAST sees the always-on level,
* which can sit 0.24 V below the core.
.param vaon={vdd}
.param vidle={vdd}
.param fastpin={vaon}
.include $ROOT/bench/idle.inc

.control
save i(vcore)
run
meas tran icore avg i(vcore) from=100n to=200n
let idle_fast_ua = -icore*1e6
echo "idle_fast_ua = $&idle_fast_ua"
.endc
.end
