* Cutover-Bank column, fast mode: decoder path, restore and write discharge
* The always-on rail drives the phase pins; the crossing rows set it apart from the core.
.param vaon={vdd}
.param vcore={vdd}
.param fastpin={vaon}
.param tick=2.5n
.param tpre=2.5n
.param twl=5n
.param tlat=2.5n
.param tdec=4n
.param tstep=20p
.include $ROOT/bench/column.inc
.end
