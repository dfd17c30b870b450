* Cutover-Bank model run: bitline discharge, write and restore on the slice
.include @HEADER@
.include @CELLS@
.include @MODE@

* RAILS AND PIN DRIVERS
vaon aon 0 {vdd}
vcore core 0 {vcore}
.param edge=100p
.param t0=2n
.param tacc={tpre+twl+tlat}
.param s0={t0}
.param s1={s0+tacc}
.param s2={s1+tacc}
.param tend={s2+tacc+tpre}

* A read of the far cell, a write of 0 and a write of 1, back to back.
vpre pre_src 0 pwl(0 {vdd} {s0+tpre} {vdd} {s0+tpre+edge} 0 {s1} 0 {s1+edge} {vdd}
+ {s1+tpre} {vdd} {s1+tpre+edge} 0 {s2} 0 {s2+edge} {vdd} {s2+tpre} {vdd} {s2+tpre+edge} 0
+ {s2+tacc} 0 {s2+tacc+edge} {vdd})
vwle wle_src 0 pwl(0 0 {s0+tpre} 0 {s0+tpre+edge} {vdd} {s0+tpre+twl} {vdd} {s0+tpre+twl+edge} 0
+ {s1+tpre} 0 {s1+tpre+edge} {vdd} {s1+tpre+twl} {vdd} {s1+tpre+twl+edge} 0
+ {s2+tpre} 0 {s2+tpre+edge} {vdd} {s2+tpre+twl} {vdd} {s2+tpre+twl+edge} 0)
vwe we_src 0 pwl(0 0 {s1} 0 {s1+edge} {vdd})
vd d_src 0 pwl(0 0 {s2} 0 {s2+edge} {vcore})
vfast fast_src 0 {fastpin}
xdpre1 pre_src pre_n aon 0 cb_inv
xdpre2 pre_n pre aon 0 cb_wldrv
xdwle1 wle_src wle_n aon 0 cb_inv
xdwle2 wle_n wle aon 0 cb_wldrv
xdwe1 we_src we_n aon 0 cb_inv
xdwe2 we_n we aon 0 cb_inv
xdfast1 fast_src fast_n aon 0 cb_inv
xdfast2 fast_n fast aon 0 cb_inv
xdd1 d_src d_n core 0 cb_inv
xdd2 d_n d core 0 cb_inv

* FAR WORDLINE
* Driven by the decoder's last stages: the WLE buffer, the row NAND3 with its
* row selected, and the wordline driver with the load of the other six columns.
xiw0 wle wleb core 0 cb_inv
xiw1 wleb wlei core 0 cb_inv
xiw2 wleb wlei core 0 cb_inv
xiw3 wleb wlei core 0 cb_inv
xcwle wlei 0 cparasitic c=8f
xrow core core wlei wlb15 core 0 cb_nand3
xdrv wlb15 wl15 core 0 cb_wldrv
xcwl15 wl15 0 cparasitic c=14f

* OTHER ROWS
* Their drivers hold them low, as in the array.
xoff0 core wl0 core 0 cb_wldrv
xoff1 core wl1 core 0 cb_wldrv
xoff2 core wl2 core 0 cb_wldrv
xoff3 core wl3 core 0 cb_wldrv
xoff4 core wl4 core 0 cb_wldrv
xoff5 core wl5 core 0 cb_wldrv
xoff6 core wl6 core 0 cb_wldrv
xoff7 core wl7 core 0 cb_wldrv
xoff8 core wl8 core 0 cb_wldrv
xoff9 core wl9 core 0 cb_wldrv
xoff10 core wl10 core 0 cb_wldrv
xoff11 core wl11 core 0 cb_wldrv
xoff12 core wl12 core 0 cb_wldrv
xoff13 core wl13 core 0 cb_wldrv
xoff14 core wl14 core 0 cb_wldrv

* SLICE AND ITS COLUMNS
xs bl0 blb0 bl1 blb1 wl15 pre fast 0 d we wle q core 0 cb_colslice
xcq q 0 cparasitic c=10f
xc0_0 bl0 blb0 wl0 core 0 cb_bitcell
xc0_1 bl1 blb1 wl0 core 0 cb_bitcell
xc1_0 bl0 blb0 wl1 core 0 cb_bitcell
xc1_1 bl1 blb1 wl1 core 0 cb_bitcell
xc2_0 bl0 blb0 wl2 core 0 cb_bitcell
xc2_1 bl1 blb1 wl2 core 0 cb_bitcell
xc3_0 bl0 blb0 wl3 core 0 cb_bitcell
xc3_1 bl1 blb1 wl3 core 0 cb_bitcell
xc4_0 bl0 blb0 wl4 core 0 cb_bitcell
xc4_1 bl1 blb1 wl4 core 0 cb_bitcell
xc5_0 bl0 blb0 wl5 core 0 cb_bitcell
xc5_1 bl1 blb1 wl5 core 0 cb_bitcell
xc6_0 bl0 blb0 wl6 core 0 cb_bitcell
xc6_1 bl1 blb1 wl6 core 0 cb_bitcell
xc7_0 bl0 blb0 wl7 core 0 cb_bitcell
xc7_1 bl1 blb1 wl7 core 0 cb_bitcell
xc8_0 bl0 blb0 wl8 core 0 cb_bitcell
xc8_1 bl1 blb1 wl8 core 0 cb_bitcell
xc9_0 bl0 blb0 wl9 core 0 cb_bitcell
xc9_1 bl1 blb1 wl9 core 0 cb_bitcell
xc10_0 bl0 blb0 wl10 core 0 cb_bitcell
xc10_1 bl1 blb1 wl10 core 0 cb_bitcell
xc11_0 bl0 blb0 wl11 core 0 cb_bitcell
xc11_1 bl1 blb1 wl11 core 0 cb_bitcell
xc12_0 bl0 blb0 wl12 core 0 cb_bitcell
xc12_1 bl1 blb1 wl12 core 0 cb_bitcell
xc13_0 bl0 blb0 wl13 core 0 cb_bitcell
xc13_1 bl1 blb1 wl13 core 0 cb_bitcell
xc14_0 bl0 blb0 wl14 core 0 cb_bitcell
xc14_1 bl1 blb1 wl14 core 0 cb_bitcell

* CELL STATES
* The far cell of column 0 holds the 1 that is read first. Column 0 stores 0
* elsewhere, so no other cell helps the read by leaking on BLB0.
.ic v(xs.xcell0_q)={vcore} v(xs.xcell0_qb)=0 v(xs.xcell1_q)=0 v(xs.xcell1_qb)={vcore}
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vcore} v(xc0_1.q)={vcore} v(xc0_1.qb)=0
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vcore} v(xc1_1.q)={vcore} v(xc1_1.qb)=0
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vcore} v(xc2_1.q)={vcore} v(xc2_1.qb)=0
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vcore} v(xc3_1.q)={vcore} v(xc3_1.qb)=0
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vcore} v(xc4_1.q)={vcore} v(xc4_1.qb)=0
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vcore} v(xc5_1.q)={vcore} v(xc5_1.qb)=0
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vcore} v(xc6_1.q)={vcore} v(xc6_1.qb)=0
.ic v(xc7_0.q)=0 v(xc7_0.qb)={vcore} v(xc7_1.q)={vcore} v(xc7_1.qb)=0
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vcore} v(xc8_1.q)={vcore} v(xc8_1.qb)=0
.ic v(xc9_0.q)=0 v(xc9_0.qb)={vcore} v(xc9_1.q)={vcore} v(xc9_1.qb)=0
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vcore} v(xc10_1.q)={vcore} v(xc10_1.qb)=0
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vcore} v(xc11_1.q)={vcore} v(xc11_1.qb)=0
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vcore} v(xc12_1.q)={vcore} v(xc12_1.qb)=0
.ic v(xc13_0.q)=0 v(xc13_0.qb)={vcore} v(xc13_1.q)={vcore} v(xc13_1.qb)=0
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vcore} v(xc14_1.q)={vcore} v(xc14_1.qb)=0

.tran {tstep} {tend}

.control
save v(core) v(aon) v(pre) v(wl15) v(bl0) v(blb0) v(xs.dlb) v(xs.xcell0_q) v(xs.xcell0_qb)
run
let vc = v(core)[0]
let half = vc/2
let high = 0.9*vc
let pinhalf = v(aon)[0]/2
let trip = @TRIP@

* READ: WORDLINE TO THE BUFFER TRIP
* DLB is also timed at every tenth of the rail, so that the buffer run can
* replay its edge.
meas tran twl1 when v(wl15)=$&half rise=1
meas tran ttrip when v(xs.dlb)=$&trip fall=1 td=$&twl1
let bitline_ns = (ttrip - twl1)*1e9
let volts = 0.9*vc
meas tran tlevel9 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_9_ns = (tlevel9 - ttrip)*1e9
let volts = 0.8*vc
meas tran tlevel8 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_8_ns = (tlevel8 - ttrip)*1e9
let volts = 0.7*vc
meas tran tlevel7 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_7_ns = (tlevel7 - ttrip)*1e9
let volts = 0.6*vc
meas tran tlevel6 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_6_ns = (tlevel6 - ttrip)*1e9
let volts = 0.5*vc
meas tran tlevel5 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_5_ns = (tlevel5 - ttrip)*1e9
let volts = 0.4*vc
meas tran tlevel4 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_4_ns = (tlevel4 - ttrip)*1e9
let volts = 0.3*vc
meas tran tlevel3 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_3_ns = (tlevel3 - ttrip)*1e9
let volts = 0.2*vc
meas tran tlevel2 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_2_ns = (tlevel2 - ttrip)*1e9
let volts = 0.1*vc
meas tran tlevel1 when v(xs.dlb)=$&volts fall=1 td=$&twl1
let dlb_1_ns = (tlevel1 - ttrip)*1e9
echo "dlb_9_ns = $&dlb_9_ns"
echo "dlb_8_ns = $&dlb_8_ns"
echo "dlb_7_ns = $&dlb_7_ns"
echo "dlb_6_ns = $&dlb_6_ns"
echo "dlb_5_ns = $&dlb_5_ns"
echo "dlb_4_ns = $&dlb_4_ns"
echo "dlb_3_ns = $&dlb_3_ns"
echo "dlb_2_ns = $&dlb_2_ns"
echo "dlb_1_ns = $&dlb_1_ns"

* WRITE: WORDLINE TO THE FAR CELL FLIPPED
let cell = v(xs.xcell0_q) - v(xs.xcell0_qb)
meas tran twl2 when v(wl15)=$&half rise=2
meas tran twl3 when v(wl15)=$&half rise=3
meas tran tflip0 when cell=0 fall=1 td=$&twl2
meas tran tflip1 when cell=0 rise=1 td=$&twl3
let write_ns = max(tflip0 - twl2, tflip1 - twl3)*1e9

* RESTORE: PRE PIN TO THE FAR BITLINE AT 90%
meas tran tpre2 when v(pre)=$&pinhalf rise=2
meas tran tpre3 when v(pre)=$&pinhalf rise=3
meas tran tr0 when v(bl0)=$&high rise=1 td=$&tpre2
meas tran tr1 when v(blb0)=$&high rise=1 td=$&tpre3
let restore_ns = max(tr0 - tpre2, tr1 - tpre3)*1e9

echo "bitline_ns = $&bitline_ns"
echo "write_ns = $&write_ns"
echo "restore_ns = $&restore_ns"
.endc
.end
