* Cutover-Bank macro power, fast mode, 100 MHz, alternating writes and reads
.include $ROOT/spice/cb_decoder.spice
.include $ROOT/spice/cb_colslice.spice
.include $ROOT/spice/cb_macro.spice
.param vcell={vdd}
.include $ROOT/spice/cb_macro_states.spice
.param edge=100p

* RAILS
* Only the core rail feeds the macro, so its current is the macro's power.
vaon aon 0 {vdd}
vclient client 0 {vdd}
vcore core 0 {vdd}

* PHASES OF A 10 NS ACCESS
* Writes to word 0 alternate with reads of word 31, and the written data flips on every write.
vpre pre_x 0 pulse({vdd} 0 2.5n {edge} {edge} {7.5n-edge} 10n)
vwle wle_x 0 pulse(0 {vdd} 2.5n {edge} {edge} {5n-edge} 10n)
vwe we_x 0 pulse({vdd} 0 10n {edge} {edge} {10n-edge} 20n)
vfast fast_x 0 {vdd}
va0 a0_x 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
va1 a1_x 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
va2 a2_x 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
va3 a3_x 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
va4 a4_x 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
vd0 d0_x 0 pulse(0 {vdd} 15n {edge} {edge} {20n-edge} 40n)
vd1 d1_x 0 pulse({vdd} 0 15n {edge} {edge} {20n-edge} 40n)
vd2 d2_x 0 pulse(0 {vdd} 15n {edge} {edge} {20n-edge} 40n)
vd3 d3_x 0 pulse({vdd} 0 15n {edge} {edge} {20n-edge} 40n)
.include $ROOT/bench/drivers.inc

.option method=gear
.tran 50p 100n

.control
save v(core) i(vcore)
run
let vc = v(core)[0]
meas tran icore avg i(vcore) from=20n to=100n
let power_uw = -icore*vc*1e6
echo "power_uw = $&power_uw"
.endc
.end
