* Cutover-Bank column, low mode: decoder path, restore and write discharge with the second legs on
* The always-on rail drives the phase pins; the crossing rows set it apart from the core.
.param vaon={vdd}
.param vcore={vlow}
.param fastpin=0
.param tick=10n
.param tpre=10n
.param twl=20n
.param tlat=10n
.param tdec=8n
.param tstep=50p
.include $ROOT/bench/column.inc
.end
