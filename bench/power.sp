* Cutover-Bank macro power, fast mode, 100 MHz, alternating writes and reads
.include $ROOT/spice/cb_decoder.spice
.include $ROOT/spice/cb_macro.spice
.param vcell={vdd}
.include $ROOT/spice/cb_macro_states.spice
.param edge=100p

* RAILS
* power_uw is what the macro draws from the core rail. The charge of its input
* gates comes through the pins from the drivers' rails, as in Liberty, and is
* taken as the difference between the loaded drivers and an unloaded copy.
vaon aon 0 {vdd}
vclient client 0 {vdd}
vcore core 0 {vdd}
vpinpre pinpre 0 {vdd}
vpinwle pinwle 0 {vdd}
vpinwe pinwe 0 {vdd}
vpinfast pinfast 0 {vdd}
vpina pina 0 {vdd}
vpind pind 0 {vdd}
vidlepre idlepre 0 {vdd}
vidlewle idlewle 0 {vdd}
vidlewe idlewe 0 {vdd}
vidlefast idlefast 0 {vdd}
vidlea idlea 0 {vdd}
vidled idled 0 {vdd}

* PHASES OF A 10 NS ACCESS
* Writes to word 0 alternate with reads of word 31, and the written data flips on every write.
vpre pre_x 0 pulse({vdd} 0 2.5n {edge} {edge} {7.5n-edge} 10n)
vwle wle_x 0 pulse(0 {vdd} 2.5n {edge} {edge} {5n-edge} 10n)
vwe we_x 0 pulse({vdd} 0 10n {edge} {edge} {10n-edge} 20n)
* FAST drops once after the power window, for its pin capacitance alone.
vfast fast_x 0 pwl(0 {vdd} 101n {vdd} {101n+edge} 0 106n 0 {106n+edge} {vdd})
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
xidle pre_x wle_x we_x fast_x a0_x a1_x a2_x a3_x a4_x d0_x d1_x d2_x d3_x
+ ipre iwle iwe ifast ia0 ia1 ia2 ia3 ia4 id0 id1 id2 id3
+ aon client idlepre idlewle idlewe idlefast idlea idled pin_drivers

.option method=gear
.tran 50p 111n

.control
save v(core) i(vcore) i(vpinpre) i(vpinwle) i(vpinwe) i(vpinfast) i(vpina) i(vpind)
+ i(vidlepre) i(vidlewle) i(vidlewe) i(vidlefast) i(vidlea) i(vidled)
run
let vc = v(core)[0]
meas tran icore avg i(vcore) from=20n to=100n
let power_uw = -icore*vc*1e6
echo "power_uw = $&power_uw"

* PIN CHARGE
* Over the 80 ns window from 21 ns PRE and WLE rise 8 times, WE 4, A 4 and D 2 times.
let window = 80n
meas tran qpre integ i(vpinpre) from=21n to=101n
meas tran qpre0 integ i(vidlepre) from=21n to=101n
meas tran qwle integ i(vpinwle) from=21n to=101n
meas tran qwle0 integ i(vidlewle) from=21n to=101n
meas tran qwe integ i(vpinwe) from=21n to=101n
meas tran qwe0 integ i(vidlewe) from=21n to=101n
meas tran qa integ i(vpina) from=21n to=101n
meas tran qa0 integ i(vidlea) from=21n to=101n
meas tran qd integ i(vpind) from=21n to=101n
meas tran qd0 integ i(vidled) from=21n to=101n
meas tran qfast integ i(vpinfast) from=105n to=111n
meas tran qfast0 integ i(vidlefast) from=105n to=111n
let dqpre = qpre0 - qpre
let dqwle = qwle0 - qwle
let dqwe = qwe0 - qwe
let dqa = qa0 - qa
let dqd = qd0 - qd
let dqfast = qfast0 - qfast
let pin_charge_phase_uw = (dqpre + dqwle + dqwe)*vc/window*1e6
let pin_charge_data_uw = (dqa + dqd)*vc/window*1e6
let pin_charge_uw = pin_charge_phase_uw + pin_charge_data_uw
echo "pin_charge_uw = $&pin_charge_uw"
echo "pin_charge_phase_uw = $&pin_charge_phase_uw"
echo "pin_charge_data_uw = $&pin_charge_data_uw"

* PIN CAPACITANCE, CHARGE OVER SWING
let pre_pin_ff = dqpre/(8*vc)*1e15
let wle_pin_ff = dqwle/(8*vc)*1e15
let we_pin_ff = dqwe/(4*vc)*1e15
let fast_pin_ff = dqfast/vc*1e15
let a_pin_ff = dqa/(4*5*vc)*1e15
let d_pin_ff = dqd/(2*4*vc)*1e15
echo "pre_pin_ff = $&pre_pin_ff"
echo "wle_pin_ff = $&wle_pin_ff"
echo "we_pin_ff = $&we_pin_ff"
echo "fast_pin_ff = $&fast_pin_ff"
echo "a_pin_ff = $&a_pin_ff"
echo "d_pin_ff = $&d_pin_ff"
.endc
.end
