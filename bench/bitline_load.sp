* Cutover-Bank slice: extracted load on each bitline, alone and in a row of three slices
.include $ROOT/build/layout/row/cb_colslice_row.spice

* HELD PINS
* Precharge and wordline are off, every other bitline and pin is held, and the
* mux selects the other column, so a bitline sees its own cell, precharge and
* mux junctions, its wire and its coupling to the lines around it.
vdd vdd 0 {vdd}
vpre pre 0 0
vfast fast 0 {vdd}
vwl wlf 0 0
va0 a0 0 0
vwe we 0 0
vwle wle 0 0
vld ld 0 0
vmd md 0 0
vrd rd 0 0
vlbl0 lbl0 0 {vdd}
vlblb0 lblb0 0 {vdd}
vlblb1 lblb1 0 {vdd}
vlbl1 lbl1 0 {vdd}
vmbl0 mbl0 0 dc {vdd} ac 0
vmblb0 mblb0 0 dc {vdd} ac 0
vmblb1 mblb1 0 dc {vdd} ac 0
vmbl1 mbl1 0 dc {vdd} ac 0
vrbl0 rbl0 0 {vdd}
vrblb0 rblb0 0 {vdd}
vrblb1 rblb1 0 {vdd}
vrbl1 rbl1 0 {vdd}

* SLICE ALONE
* Its outer bitlines face nothing here, while in the macro they face the
* neighbouring slice's, as BLB0 faces BLB1.
vsbl0 sbl0 0 dc {vdd} ac 0
vsblb0 sblb0 0 dc {vdd} ac 0
vsblb1 sblb1 0 dc {vdd} ac 0
vsbl1 sbl1 0 dc {vdd} ac 0
xs sbl0 sblb0 sbl1 sblb1 wlf pre fast a0 md we wle sq vdd 0 cb_colslice

* ROW OF THREE
xrow lbl0 lblb0 lblb1 lbl1 ld mbl0 mblb0 mblb1 mbl1 md rbl0 rblb0 rblb1 rbl1 rd
+ wlf pre fast a0 we wle vdd 0 cb_colslice_row_flat

.control
* Each line is driven alone, with the mux on the other column. The loop's
* vectors live in the const plot, which every analysis can see.
let f = 1e6
let loads = vector(8)
let k = 0
op
setplot const
let vsup = op1.v(vdd)
foreach line sbl0 sblb0 sbl1 sblb1 mbl0 mblb0 mbl1 mblb1
  if k % 4 lt 2
    alter va0 dc = $&vsup
  else
    alter va0 dc = 0
  end
  alter v$line ac = 1
  ac lin 1 1meg 1meg
  let loads[k] = abs(imag(i(v$line)))/(2*pi*f)*1e15
  alter v$line ac = 0
  let k = k + 1
end

let alone = loads[0,3]
let row = loads[4,7]
let alone_spread_pct = (vecmax(alone) - vecmin(alone))/vecmin(alone)*100
let bitline_spread_pct = (vecmax(row) - vecmin(row))/vecmin(row)*100
let alone_bl0_ff = loads[0]
let alone_blb0_ff = loads[1]
let alone_bl1_ff = loads[2]
let alone_blb1_ff = loads[3]
let bl0_ff = loads[4]
let blb0_ff = loads[5]
let bl1_ff = loads[6]
let blb1_ff = loads[7]
echo "alone_bl0_ff = $&alone_bl0_ff"
echo "alone_blb0_ff = $&alone_blb0_ff"
echo "alone_bl1_ff = $&alone_bl1_ff"
echo "alone_blb1_ff = $&alone_blb1_ff"
echo "alone_spread_pct = $&alone_spread_pct"
echo "bl0_ff = $&bl0_ff"
echo "blb0_ff = $&blb0_ff"
echo "bl1_ff = $&bl1_ff"
echo "blb1_ff = $&blb1_ff"
echo "bitline_spread_pct = $&bitline_spread_pct"
.endc
.end
