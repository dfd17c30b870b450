.include $ROOT/spice/cb_decoder.spice

* PIN DRIVERS
* PRE and WLE end in one cb_wldrv each, one slice's share of a driver with one per slice.
* The routed sequencer's sg13g2_buf_1 on each pin is weaker and lengthens every pin delay.
xdpre1 pre_src pre_n aon 0 cb_inv
xdpre2 pre_n pre aon 0 cb_wldrv
xdwle1 wle_src wle_n aon 0 cb_inv
xdwle2 wle_n wle aon 0 cb_wldrv
xdwe1 we_src we_n aon 0 cb_inv
xdwe2 we_n we aon 0 cb_inv
xdfast1 fast_src fast_n aon 0 cb_inv
xdfast2 fast_n fast aon 0 cb_inv

* ADDRESS AND DATA DRIVERS AND LATCHES
xda1a a1_src a1_n core 0 cb_inv
xda1b a1_n a1p core 0 cb_inv
xda3a a3_src a3_n core 0 cb_inv
xda3b a3_n a3p core 0 cb_inv
xdda d_src d_n core 0 cb_inv
xddb d_n dp core 0 cb_inv
xla0 0 la0 pre core 0 cb_inlatch
xla1 a1p la1 pre core 0 cb_inlatch
xla2 core la2 pre core 0 cb_inlatch
xla3 a3p la3 pre core 0 cb_inlatch
xla4 core la4 pre core 0 cb_inlatch
xld dp ld pre core 0 cb_inlatch

* DECODER AND WORDLINE LOADS
* The six columns outside the slice load each wordline with 12 access gates and
* about 6 fF of drawn wire, and the strap from the driver adds about 2 fF.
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

* SLICE AND ITS COLUMNS
xs bl0 blb0 bl1 blb1 wl15 pre fast la0 ld we wle q core 0 cb_colslice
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
* The far cell of column 0 starts at 1, so the first write pulls BL0 from the rail.
* Its neighbour on the same wordline starts at 0, the complement of the last write,
* and must hold it while column 0 is written. Column 0 stores 0 elsewhere, so no
* cell helps the read of a 1 by leaking on BLB0.
.ic v(xs.xcell0_q)={vcore} v(xs.xcell0_qb)=0
.ic v(xs.xcell1_q)=0 v(xs.xcell1_qb)={vcore}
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
