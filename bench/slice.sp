* Cutover-Bank column-pair slice: both values written into both columns and read back
.param vaon={vdd}
.param vcore={vdd}
.param edge=100p
.param tick=2.5n
.param tacc=10n
.param t0=2n

* RAILS AND PHASES
* Eight accesses of four ticks, as the sequencer runs them in fast mode: PRE for
* one tick, WLE for two, then the latch tick. The wordline follows WLE through
* two stages, as a decoder output would.
vaon aon 0 {vaon}
vcore core 0 {vcore}
vpre pre_src 0 pulse({vaon} 0 {t0} {edge} {edge} {3*tick-edge} {tacc})
vwle wle_src 0 pulse(0 {vaon} {t0} {edge} {edge} {2*tick-edge} {tacc})
vfast fast_src 0 {vaon}

* ACCESS LIST
* Access: 1 write 0 col 0, 2 write 1 col 1, 3 read col 0, 4 read col 1,
* 5 write 1 col 0, 6 write 0 col 1, 7 read col 0, 8 read col 1.
* The slice has no input latches, so A0, D and WE change as PRE rises, where
* the latches of the macro would still be open.
.param c1={t0+3*tick}
vwe we_src 0 pwl(0 {vaon} {c1+tacc} {vaon} {c1+tacc+edge} 0 {c1+3*tacc} 0 {c1+3*tacc+edge} {vaon}
+ {c1+5*tacc} {vaon} {c1+5*tacc+edge} 0)
va0 a0_src 0 pwl(0 0 {c1} 0 {c1+edge} {vcore} {c1+tacc} {vcore} {c1+tacc+edge} 0
+ {c1+2*tacc} 0 {c1+2*tacc+edge} {vcore} {c1+3*tacc} {vcore} {c1+3*tacc+edge} 0
+ {c1+4*tacc} 0 {c1+4*tacc+edge} {vcore} {c1+5*tacc} {vcore} {c1+5*tacc+edge} 0
+ {c1+6*tacc} 0 {c1+6*tacc+edge} {vcore})
vd d_src 0 pwl(0 0 {c1} 0 {c1+edge} {vcore} {c1+4*tacc} {vcore} {c1+4*tacc+edge} 0)

* DRIVERS
* The bench's own drivers, from the leaf netlists; the slice is the block under test.
.include $ROOT/build/netlist/cb_inv.spice
.include $ROOT/build/netlist/cb_wldrv.spice
xdpre1 pre_src pre_n aon 0 cb_inv
xdpre2 pre_n pre aon 0 cb_wldrv
xdwle1 wle_src wle_n aon 0 cb_inv
xdwle2 wle_n wle aon 0 cb_wldrv
xdwe1 we_src we_n aon 0 cb_inv
xdwe2 we_n we aon 0 cb_inv
xdfast1 fast_src fast_n aon 0 cb_inv
xdfast2 fast_n fast aon 0 cb_inv
xdwl1 wle_src wlf_n core 0 cb_inv
xdwl2 wlf_n wlf core 0 cb_wldrv
xda1 a0_src a0_n core 0 cb_inv
xda2 a0_n a0 core 0 cb_inv
xdd1 d_src d_n core 0 cb_inv
xdd2 d_n d core 0 cb_inv

* SLICE AND ITS COLUMNS
* The other seven columns load the wordline with 14 access gates and their wire.
xs bl0 blb0 bl1 blb1 wlf pre fast a0 d we wle q core 0 cb_colslice
xcq q 0 cparasitic c=10f
xcwl wlf 0 cparasitic c=14f
xc0_0 bl0 blb0 0 core 0 cb_bitcell
xc0_1 bl1 blb1 0 core 0 cb_bitcell
xc1_0 bl0 blb0 0 core 0 cb_bitcell
xc1_1 bl1 blb1 0 core 0 cb_bitcell
xc2_0 bl0 blb0 0 core 0 cb_bitcell
xc2_1 bl1 blb1 0 core 0 cb_bitcell
xc3_0 bl0 blb0 0 core 0 cb_bitcell
xc3_1 bl1 blb1 0 core 0 cb_bitcell
xc4_0 bl0 blb0 0 core 0 cb_bitcell
xc4_1 bl1 blb1 0 core 0 cb_bitcell
xc5_0 bl0 blb0 0 core 0 cb_bitcell
xc5_1 bl1 blb1 0 core 0 cb_bitcell
xc6_0 bl0 blb0 0 core 0 cb_bitcell
xc6_1 bl1 blb1 0 core 0 cb_bitcell
xc7_0 bl0 blb0 0 core 0 cb_bitcell
xc7_1 bl1 blb1 0 core 0 cb_bitcell
xc8_0 bl0 blb0 0 core 0 cb_bitcell
xc8_1 bl1 blb1 0 core 0 cb_bitcell
xc9_0 bl0 blb0 0 core 0 cb_bitcell
xc9_1 bl1 blb1 0 core 0 cb_bitcell
xc10_0 bl0 blb0 0 core 0 cb_bitcell
xc10_1 bl1 blb1 0 core 0 cb_bitcell
xc11_0 bl0 blb0 0 core 0 cb_bitcell
xc11_1 bl1 blb1 0 core 0 cb_bitcell
xc12_0 bl0 blb0 0 core 0 cb_bitcell
xc12_1 bl1 blb1 0 core 0 cb_bitcell
xc13_0 bl0 blb0 0 core 0 cb_bitcell
xc13_1 bl1 blb1 0 core 0 cb_bitcell
xc14_0 bl0 blb0 0 core 0 cb_bitcell
xc14_1 bl1 blb1 0 core 0 cb_bitcell

* CELL STATES
* The far cells start at the complement of their first write.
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

.option method=gear
.tran 20p 84n

.control
save v(core) v(q) v(bl0) v(blb0) v(bl1) v(blb1)
run
let vc = v(core)[0]

* READ-BACK
* Q is sampled at the end of the latch tick of each read, just before the next PRE.
compose reads values 3 4 7 8
compose expect values 0 1 1 0
let errors = 0
let k = 0
while k lt 4
  let n = reads[k]
  let tsample = 2n + (n - 1)*10n + 7.3n
  meas tran sample find v(q) at=$&tsample
  let got = sample gt vc/2
  if got ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
