* Cutover-Bank column, fast mode: decoder path, restore and write discharge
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
