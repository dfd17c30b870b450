* IDLE MACRO
.include $ROOT/spice/cb_decoder.spice
.include $ROOT/spice/cb_macro.spice
.param vcell={vidle}
.include $ROOT/spice/cb_macro_states.spice

* RAILS AND IDLE PINS
* The sequencer's IDLE: PRE high, WLE and WE low, FAST at fastpin.
vaon aon 0 {vaon}
vclient client 0 {vidle}
vcore core 0 {vidle}
vpre pre_x 0 {vaon}
vwle wle_x 0 0
vwe we_x 0 0
vfast fast_x 0 {fastpin}
va0 a0_x 0 0
va1 a1_x 0 0
va2 a2_x 0 0
va3 a3_x 0 0
va4 a4_x 0 0
vd0 d0_x 0 0
vd1 d1_x 0 0
vd2 d2_x 0 0
vd3 d3_x 0 0
.include $ROOT/bench/drivers.inc
.include $ROOT/bench/pin_rails.inc

* The operating point is not trusted for the cells, so the current is taken
* from the end of a transient that starts from the set states.
.option method=gear
.tran 1n 200n
