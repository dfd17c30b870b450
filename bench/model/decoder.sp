* Cutover-Bank model run: WLE pin and address to the far wordline
.include @HEADER@
.include @CELLS@
.include @MODE@
.include @ROOT@/spice/cb_decoder.spice

* RAILS AND PIN DRIVERS
* The drivers are those of the column benches. PRE stays high, so the address
* latches are open and the precharge holds the bitlines.
vaon aon 0 {vdd}
vcore core 0 {vcore}
.param edge=100p
* Each step gets twelve decoder periods, so that a slow decoder is still timed.
.param t1=2n
.param step={12*tdec}
.param ta={t1+2*step}

vwle wle_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+step} {vdd} {t1+step+edge} 0
+ {ta} 0 {ta+edge} {vdd})
xdwle1 wle_src wle_n aon 0 cb_inv
xdwle2 wle_n wle aon 0 cb_wldrv
vpre pre_src 0 {vdd}
xdpre1 pre_src pre_n aon 0 cb_inv
xdpre2 pre_n pre aon 0 cb_wldrv
vfast fast_src 0 {fastpin}
xdfast1 fast_src fast_n aon 0 cb_inv
xdfast2 fast_n fast aon 0 cb_inv

* ADDRESS
* Row 15 first. With WLE high, A1 and A3 are stepped to select rows 14, 15, 11 and 15.
va1 a1_src 0 pwl(0 {vcore} {ta+step} {vcore} {ta+step+edge} 0 {ta+2*step} 0 {ta+2*step+edge} {vcore})
va3 a3_src 0 pwl(0 {vcore} {ta+3*step} {vcore} {ta+3*step+edge} 0 {ta+4*step} 0 {ta+4*step+edge} {vcore})
xda1a a1_src a1_n core 0 cb_inv
xda1b a1_n a1 core 0 cb_inv
xda3a a3_src a3_n core 0 cb_inv
xda3b a3_n a3 core 0 cb_inv
xla1 a1 la1 pre core 0 cb_inlatch
xla2 core la2 pre core 0 cb_inlatch
xla3 a3 la3 pre core 0 cb_inlatch
xla4 core la4 pre core 0 cb_inlatch
xla0 0 la0 pre core 0 cb_inlatch

* DECODER AND WORDLINE LOADS
* Each wordline carries the six columns outside the slice and the driver strap
* as in the column benches, and row 15 also the slice with its two cells.
xdec la1 la2 la3 la4 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 core 0 cb_decoder
xcwl0 wl0 0 cparasitic c=14f
xcwl1 wl1 0 cparasitic c=14f
xcwl2 wl2 0 cparasitic c=14f
xcwl3 wl3 0 cparasitic c=14f
xcwl4 wl4 0 cparasitic c=14f
xcwl5 wl5 0 cparasitic c=14f
xcwl6 wl6 0 cparasitic c=14f
xcwl7 wl7 0 cparasitic c=14f
xcwl8 wl8 0 cparasitic c=14f
xcwl9 wl9 0 cparasitic c=14f
xcwl10 wl10 0 cparasitic c=14f
xcwl11 wl11 0 cparasitic c=14f
xcwl12 wl12 0 cparasitic c=14f
xcwl13 wl13 0 cparasitic c=14f
xcwl14 wl14 0 cparasitic c=14f
xcwl15 wl15 0 cparasitic c=14f
xc11_0 bl0 blb0 wl11 core 0 cb_bitcell
xc11_1 bl1 blb1 wl11 core 0 cb_bitcell
xc14_0 bl0 blb0 wl14 core 0 cb_bitcell
xc14_1 bl1 blb1 wl14 core 0 cb_bitcell
xs bl0 blb0 bl1 blb1 wl15 pre fast la0 0 0 wle q core 0 cb_colslice
xcq q 0 cparasitic c=10f

.ic v(xs.xcell0_q)={vcore} v(xs.xcell0_qb)=0 v(xs.xcell1_q)=0 v(xs.xcell1_qb)={vcore}
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vcore} v(xc11_1.q)=0 v(xc11_1.qb)={vcore}
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vcore} v(xc14_1.q)=0 v(xc14_1.qb)={vcore}

.tran {tstep} {ta+5*step}

.control
save v(core) v(aon) v(wle) v(a1) v(a3) v(wl11) v(wl14) v(wl15)
run
let vc = v(core)[0]
let half = vc/2
let pinhalf = v(aon)[0]/2

* WLE PIN TO THE FAR WORDLINE, BOTH EDGES
meas tran twle when v(wle)=$&pinhalf rise=1
meas tran twl when v(wl15)=$&half rise=1
meas tran twleoff when v(wle)=$&pinhalf fall=1
meas tran twloff when v(wl15)=$&half fall=1
let wordline_ns = (twl - twle)*1e9
let release_ns = (twloff - twleoff)*1e9

* ADDRESS PIN TO THE SELECTED WORDLINE
meas tran ta1f when v(a1)=$&half fall=1
meas tran ta1r when v(a1)=$&half rise=1
meas tran ta3f when v(a3)=$&half fall=1
meas tran ta3r when v(a3)=$&half rise=1
meas tran tw1 when v(wl14)=$&half rise=1 td=$&ta1f
meas tran tw2 when v(wl15)=$&half rise=1 td=$&ta1r
meas tran tw3 when v(wl11)=$&half rise=1 td=$&ta3f
meas tran tw4 when v(wl15)=$&half rise=1 td=$&ta3r
let s1 = tw1 - ta1f
let s2 = tw2 - ta1r
let s3 = tw3 - ta3f
let s4 = tw4 - ta3r
let setup_ns = max(max(s1, s2), max(s3, s4))*1e9

echo "wordline_ns = $&wordline_ns"
echo "release_ns = $&release_ns"
echo "setup_ns = $&setup_ns"
.endc
.end
