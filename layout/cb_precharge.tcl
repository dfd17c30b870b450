# Coordinates are in um from the cell's lower-left corner.
set width 2.74
source [file join [pwd] layout common.tcl]

# Column of 0.16 um contacts at a pitch of 0.34 um from y1, inside y2
proc column {layer x y1 y2} {
    for {set y $y1} {$y + 0.16 <= $y2 + 1e-6} {set y [expr {$y + 0.34}]} {
        rect $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# Contact of 0.16 um centred at (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 and Via2 stacked at (x, y) onto a Metal3 line drawn separately. The Metal2
# runs on below to make up its minimum area.
proc drop {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.575}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Via1 from a Metal1 line along x onto a Metal2 track along y
proc tap {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc line {y} {
    global width
    rect metal3 0.00 [expr {$y - 0.10}] $width [expr {$y + 0.10}]
}

# Heights, bottom up
set a0 0.50                              ;# first leg
set a1 [expr {$a0 + 1.25}]
set e0 [expr {$a1 + 0.44}]               ;# equaliser, above the pg1 pad
set e1 [expr {$e0 + 0.50}]
set w0 [expr {$e1 + 0.26}]               ;# MPPW, MPSL and MPPH round one pg1 column
set w1 [expr {$w0 + 2.00}]
set n0 [expr {$w1 + 0.62}]               ;# MNPH and MNPW
set n1 [expr {$n0 + 1.50}]
set l0 [expr {$n1 + 0.54}]               ;# MNSL
set l1 [expr {$l0 + 0.75}]
set bar [expr {$l1 + 0.55}]              ;# wleb bar above MNSL
set y0 [expr {$bar + 0.20}]              ;# WLE inverter and wleb2 gates
set wg0 [expr {$y0 + 0.37}]
set wg1 [expr {$y0 + 1.03}]
set wg2 [expr {$y0 + 1.68}]
set wtop [expr {$wg2 + 0.51}]
set s0 [expr {$wtop + 0.21}]             ;# FAST and slow inverters
set sg [expr {$s0 + 0.34}]
set sf [expr {$sg + 0.75}]
set s2 [expr {$sf + 0.50}]
set p0 [expr {$s2 + 1.02}]               ;# MPS3
set p1 [expr {$p0 + 0.75}]
set b0 [expr {$p1 + 0.81}]               ;# second leg
set b1 [expr {$b0 + 1.00}]
set height [expr {$b1 + 0.31}]

open_cell cb_precharge
box values -1 -1 [expr {$width + 1}] [expr {$height + 1}]
erase *

# WELLS
rect nwell -0.24 0.00 2.98 [expr {$w1 + 0.31}]
rect nwell -0.24 [expr {$l1 + 0.31}] 1.25 $height
rect nwell -0.24 [expr {$s2 + 0.71}] 2.98 $height

# FIRST LEG
# VDD | BL | VDD | BLB | VDD with pg1 on all four gates, joined above the strip
rect pdiff 0.20 $a0 2.54 $a1
foreach x {0.54 1.05 1.56 2.07} {
    rect poly $x [expr {$a0 - 0.18}] [expr {$x + 0.13}] [expr {$a1 + 0.20}]
}
rect poly 0.54 [expr {$a1 + 0.07}] 2.20 [expr {$a1 + 0.20}]
foreach x {0.27 0.78 1.29 1.80 2.31} {
    column pdc $x [expr {$a0 + 0.07}] [expr {$a1 - 0.07}]
}

# pg1 pad on the centre line, which also feeds the equaliser's gate
rect poly 1.22 [expr {$a1 + 0.07}] 1.52 [expr {$a1 + 0.37}]
cut pc 1.37 [expr {$a1 + 0.22}]

# EQUALISER
rect pdiff 0.71 $e0 2.03 $e1
rect poly 1.305 [expr {$a1 + 0.20}] 1.435 [expr {$e1 + 0.18}]
cut pdc 0.86 [expr {($e0 + $e1) / 2}]
cut pdc 1.88 [expr {($e0 + $e1) / 2}]
pair nsd 0.20 [expr {$a1 + 0.51}] 0.50 [expr {$a1 + 0.92}]
pair nsc 0.27 [expr {$a1 + 0.58}] 0.43 [expr {$a1 + 0.74}]

# PG1 STRIP
# MPPW on the right of one pg1 column, MPSL above MPPH on its left. MPPW's gate
# keeps 0.18 clear of the equaliser's gate, which lets the strip sit 0.26 above it.
rect pdiff 1.25 $w0 2.085 $w1
rect pdiff 1.19 $w0 1.25 [expr {$w0 + 0.62}]
column pdc 1.29 [expr {$w0 + 0.07}] [expr {$w0 + 0.55}]
column pdc 1.29 [expr {$w0 + 0.94}] [expr {$w1 - 0.20}]

# MPPW, its gate turning right at the top and up to the right wleb gate of MNPW
rect poly 1.615 [expr {$w0 - 0.18}] 1.745 [expr {$w1 + 0.20}]
rect poly 1.615 [expr {$w1 + 0.07}] 2.23 [expr {$w1 + 0.20}]
rect poly 2.10 [expr {$w1 + 0.07}] 2.23 [expr {$n0 - 0.30}]
rect poly 2.07 [expr {$n0 - 0.43}] 2.23 [expr {$n0 - 0.30}]
column pdc 1.855 [expr {$w0 + 0.07}] [expr {$w1 - 0.07}]

# MPPH
# VDD | PRE | pg1 on a 0.15 um neck. The PRE poly reaches down to a pad below the
# strip and up the left of MPSL to the PRE gates of MNPH.
rect pdiff 0.43 [expr {$w0 + 0.18}] 1.19 [expr {$w0 + 0.33}]
rect pdiff 0.13 [expr {$w0 + 0.03}] 0.43 [expr {$w0 + 0.33}]
cut pdc 0.28 [expr {$w0 + 0.18}]
rect poly 0.62 [expr {$w0 - 0.19}] 1.12 [expr {$w0 + 0.51}]
rect poly 0.49 [expr {$w0 + 0.40}] 0.62 [expr {$n0 - 0.07}]
# Magic checks poly width past the riser's inside corner, so the gate stands
# 0.02 um taller for 0.13 um beside the riser.
rect poly 0.62 [expr {$w0 + 0.40}] 0.75 [expr {$w0 + 0.53}]
rect poly 0.49 [expr {$n0 - 0.20}] 1.69 [expr {$n0 - 0.07}]

# PRE drop onto the PRE line, which runs under the strip
set pre_y [expr {$w0 - 0.04}]
cut pc 0.97 $pre_y
rect metal1 0.865 [expr {$pre_y - 0.145}] 1.075 [expr {$pre_y + 0.29}]
drop 0.97 $pre_y
line $pre_y

# MPSL
# pg2 | fastc | pg1, its gate pad above the strip
rect pdiff 0.71 [expr {$w0 + 0.87}] 1.25 [expr {$w0 + 1.87}]
rect poly 1.05 [expr {$w0 + 0.69}] 1.18 [expr {$w1 + 0.05}]
rect poly 0.81 [expr {$w1 - 0.06}] 1.18 [expr {$w1 + 0.24}]
cut pc 0.96 [expr {$w1 + 0.09}]
column pdc 0.78 [expr {$w0 + 0.94}] [expr {$w0 + 1.44}]

# MNPH AND MNPW
# VSS | wleb | np | PRE | pg1 | PRE | np | wleb | VSS. The wleb fingers are the upper
# 1.0 um of the strip; below them np steps in, 0.07 um clear of the wleb gates.
set mid [expr {$n1 - 1.00}]
rect ndiff 0.74 $n0 2.00 $n1
rect ndiff 0.20 $mid 2.54 $n1
foreach x {1.05 1.56} {
    rect poly $x [expr {$n0 - 0.20}] [expr {$x + 0.13}] [expr {$n1 + 0.18}]
}
rect poly 0.54 [expr {$mid - 0.18}] 0.67 [expr {$n1 + 0.20}]
rect poly 2.07 [expr {$n0 - 0.43}] 2.20 [expr {$n1 + 0.20}]
column ndc 1.29 [expr {$n0 + 0.07}] [expr {$n1 - 0.07}]
foreach x {0.27 0.78 1.80 2.31} {
    column ndc $x [expr {$mid + 0.07}] [expr {$n1 - 0.07}]
}

# The two halves of np joined over pg1
set np_y [expr {$n1 - 0.45}]
pair metal1 0.78 [expr {$mid + 0.02}] 0.94 [expr {$n1 - 0.02}]
pair metal1 0.755 [expr {$np_y - 0.145}] 0.965 [expr {$np_y + 0.145}]
pair via1 0.76 [expr {$np_y - 0.10}] 0.96 [expr {$np_y + 0.10}]
rect metal2 0.715 [expr {$np_y - 0.145}] 2.025 [expr {$np_y + 0.145}]

# MNSL
# pg2 | slow | pg1 | slow | pg2 on the drain of MNPH, joined to it by a neck of
# diffusion between the PRE and slow gate ends, so that no wire carries pg1 past
# the strip. The wleb gates go round it to a bar above.
rect ndiff 1.25 $n1 1.49 $l0
rect ndiff 0.71 $l0 2.03 $l1
foreach x {1.05 1.56} {
    rect poly $x [expr {$l0 - 0.18}] [expr {$x + 0.13}] [expr {$l1 + 0.20}]
}
rect poly 1.05 [expr {$l1 + 0.07}] 2.02 [expr {$l1 + 0.20}]
rect poly 1.72 [expr {$l1 + 0.07}] 2.02 [expr {$l1 + 0.37}]
cut pc 1.87 [expr {$l1 + 0.22}]
column ndc 0.78 [expr {$l0 + 0.07}] [expr {$l1 - 0.07}]
column ndc 1.80 [expr {$l0 + 0.07}] [expr {$l1 - 0.07}]
rect poly 0.40 [expr {$n1 + 0.07}] 0.67 [expr {$n1 + 0.20}]
rect poly 0.40 [expr {$n1 + 0.07}] 0.53 [expr {$bar + 0.13}]
rect poly 2.07 [expr {$n1 + 0.07}] 2.34 [expr {$n1 + 0.20}]
rect poly 2.21 [expr {$n1 + 0.07}] 2.34 [expr {$bar + 0.13}]
rect poly 0.40 $bar 2.34 [expr {$bar + 0.13}]
rect poly 0.40 [expr {$bar - 0.17}] 0.91 [expr {$bar + 0.13}]
cut pc 0.76 [expr {$bar - 0.02}]
rect metal1 0.78 [expr {$l0 + 0.02}] 0.94 [expr {$l0 + 0.62}]
rect metal1 1.80 [expr {$l0 + 0.02}] 1.96 [expr {$l0 + 0.62}]
rect metal1 0.78 [expr {$l0 + 0.36}] 1.96 [expr {$l0 + 0.62}]
rect metal1 1.79 [expr {$l1 + 0.09}] 1.95 [expr {$l1 + 0.35}]

# WLE INVERTER AND WLEB2 GATES
# Gates along x, PMOS on the left in the well, NMOS on the right, pads in the gap.
# P: VDD | WLE | wleb | fastc | wleb2
# N: VSS | WLE | wleb | slow | wleb2 | fastc | VSS
rect pdiff 0.27 $y0 0.89 [expr {$wg0 - 0.07}]
rect pdiff 0.59 [expr {$wg0 - 0.07}] 0.89 [expr {$wg0 + 0.20}]
rect pdiff 0.34 [expr {$wg0 + 0.20}] 0.94 $wtop
rect ndiff 1.56 $y0 2.56 [expr {$wg0 + 0.36}]
rect ndiff 1.56 [expr {$wg0 + 0.36}] 2.16 [expr {$wg2 - 0.07}]
rect ndiff 1.56 [expr {$wg2 - 0.07}] 1.86 [expr {$wg2 + 0.20}]
rect ndiff 1.56 [expr {$wg2 + 0.20}] 2.54 $wtop

rect poly 0.41 $wg0 2.74 [expr {$wg0 + 0.13}]
rect poly 1.19 [expr {$y0 + 0.13}] 1.49 [expr {$y0 + 0.43}]
cut pc 1.34 [expr {$y0 + 0.28}]
rect poly 1.01 $wg1 2.34 [expr {$wg1 + 0.13}]
rect poly 1.01 [expr {$wg1 - 0.10}] 1.31 [expr {$wg1 + 0.20}]
cut pc 1.16 [expr {$wg1 + 0.05}]
rect poly 0.16 $wg2 2.04 [expr {$wg2 + 0.13}]
rect poly 1.01 [expr {$wg2 + 0.10}] 1.31 [expr {$wg2 + 0.40}]
cut pc 1.16 [expr {$wg2 + 0.25}]

cut pdc 0.42 [expr {$y0 + 0.15}]
cut pdc 0.74 [expr {$wg0 + 0.32}]
cut pdc 0.76 [expr {$wg2 + 0.32}]
cut ndc 2.39 [expr {$y0 + 0.15}]
cut ndc 1.74 [expr {$wg0 + 0.32}]
cut ndc 1.71 [expr {$wg2 - 0.19}]
cut ndc 2.39 [expr {$wg2 + 0.36}]

rect metal1 0.27 [expr {$y0 + 0.02}] 0.50 [expr {$y0 + 0.28}]
rect metal1 1.10 [expr {$y0 + 0.135}] 1.545 [expr {$y0 + 0.425}]
drop 1.40 [expr {$y0 + 0.28}]
line [expr {$y0 + 0.28}]
rect metal1 0.68 [expr {$bar - 0.15}] 0.84 [expr {$wg0 + 0.45}]
rect metal1 0.61 [expr {$wg0 + 0.24}] 1.87 [expr {$wg0 + 0.40}]
rect metal1 1.03 [expr {$wg1 - 0.055}] 1.895 [expr {$wg1 + 0.155}]
tap 1.81 [expr {$wg1 + 0.05}]
rect metal1 0.68 [expr {$wg2 - 0.27}] 1.87 [expr {$wg2 - 0.11}]
tap 1.40 [expr {$wg2 - 0.19}]
rect metal1 0.68 [expr {$wg2 - 0.27}] 0.84 [expr {$wg2 + 0.45}]

# SPEED INVERTERS
# fastc | slow | VDD, VSS | FAST | slow, the fastc row next to the gates that use it.
# FAST is contacted at the right end of its line, beside the VSS row.
rect pdiff 0.59 $s0 0.89 [expr {$sg + 0.37}]
rect pdiff 0.27 [expr {$sg + 0.37}] 0.89 [expr {$sf - 0.07}]
rect pdiff 0.74 [expr {$sf - 0.07}] 0.89 [expr {$s2 + 0.07}]
rect pdiff 0.59 [expr {$s2 + 0.07}] 0.89 [expr {$s2 + 0.40}]
rect ndiff 1.56 $s0 1.86 [expr {$sg + 0.10}]
rect ndiff 1.56 [expr {$sg + 0.10}] 1.71 [expr {$sg + 0.37}]
rect ndiff 1.56 [expr {$sg + 0.37}] 2.54 [expr {$sf + 0.30}]
rect ndiff 1.56 [expr {$sf + 0.30}] 1.86 [expr {$s2 + 0.40}]

rect poly 0.41 $sg 1.07 [expr {$sg + 0.30}]
rect poly 0.41 [expr {$sg + 0.17}] 1.89 [expr {$sg + 0.30}]
rect poly 1.01 [expr {$sg + 0.23}] 1.31 [expr {$sg + 0.53}]
cut pc 1.16 [expr {$sg + 0.38}]
rect poly 0.56 $sf 1.07 [expr {$sf + 0.50}]
rect poly 0.56 [expr {$sf + 0.37}] 2.29 [expr {$sf + 0.50}]
rect poly 1.99 [expr {$sf + 0.37}] 2.29 [expr {$sf + 0.67}]
cut pc 2.14 [expr {$sf + 0.52}]

cut pdc 0.74 [expr {$s0 + 0.15}]
cut pdc 0.42 [expr {$sg + 0.52}]
cut pdc 0.74 [expr {$s2 + 0.22}]
cut ndc 1.71 [expr {$s0 + 0.15}]
cut ndc 2.39 [expr {$sg + 0.52}]
cut ndc 1.71 [expr {$s2 + 0.22}]

rect metal1 1.08 [expr {$wg2 + 0.12}] 1.24 [expr {$s0 + 0.23}]
rect metal1 0.61 [expr {$s0 + 0.07}] 1.84 [expr {$s0 + 0.23}]
rect metal1 0.27 [expr {$sg + 0.39}] 0.50 [expr {$sg + 0.65}]
rect metal1 1.03 [expr {$sg + 0.30}] 1.895 [expr {$sg + 0.46}]
tap 1.81 [expr {$sg + 0.38}]
rect metal1 1.08 [expr {$sg + 0.30}] 1.24 [expr {$s2 + 0.30}]
rect metal1 0.61 [expr {$s2 + 0.14}] 1.79 [expr {$s2 + 0.30}]
rect metal1 1.63 [expr {$s2 + 0.09}] 1.79 [expr {$s2 + 0.35}]

# Substrate tap between the two N columns
rect psd 2.07 $s0 2.63 [expr {$s0 + 0.45}]
cut psc 2.39 [expr {$s0 + 0.22}]

# FAST drop onto its line
set fast_y [expr {$sf + 0.30}]
rect metal1 2.01 [expr {$sf + 0.195}] 2.27 [expr {$sf + 0.60}]
rect metal1 1.665 [expr {$sf + 0.195}] 2.27 [expr {$sf + 0.405}]
rect via1 1.71 [expr {$fast_y - 0.10}] 1.91 [expr {$fast_y + 0.10}]
rect metal2 1.71 [expr {$fast_y - 0.20}] 2.16 [expr {$fast_y + 0.145}]
rect via2 1.96 [expr {$fast_y - 0.10}] 2.16 [expr {$fast_y + 0.10}]
line $fast_y

# FAST landing for the slice's Metal4 strap
rect via3 1.27 [expr {$fast_y - 0.10}] 1.47 [expr {$fast_y + 0.10}]
rect metal4 1.27 [expr {$fast_y - 0.36}] 1.47 [expr {$fast_y + 0.36}]

# MPS3
# VDD | wleb2 | pg2 | wleb2 | VDD
rect pdiff 0.20 $p0 1.52 $p1
foreach x {0.54 1.05} {
    rect poly $x [expr {$p0 - 0.20}] [expr {$x + 0.13}] [expr {$p1 + 0.18}]
}
rect poly 0.54 [expr {$p0 - 0.20}] 1.18 [expr {$p0 - 0.07}]
rect poly 0.88 [expr {$p0 - 0.50}] 1.18 [expr {$p0 - 0.20}]
cut pc 1.03 [expr {$p0 - 0.35}]
foreach x {0.27 1.29} {
    column pdc $x [expr {$p0 + 0.07}] [expr {$p1 - 0.07}]
}
cut pdc 0.86 [expr {$p0 + 0.15}]

# wleb2 from its track onto the gate pad
rect metal1 0.90 [expr {$p0 - 0.455}] 1.545 [expr {$p0 - 0.245}]
rect via1 1.30 [expr {$p0 - 0.45}] 1.50 [expr {$p0 - 0.25}]

# pg2 from the drain of MPS3 up to the second leg's gate pad and down the left edge
rect metal1 0.78 [expr {$p0 + 0.005}] 1.095 [expr {$p0 + 0.295}]
rect via1 0.89 [expr {$p0 + 0.05}] 1.09 [expr {$p0 + 0.25}]
rect via2 0.89 [expr {$p0 + 0.05}] 1.09 [expr {$p0 + 0.25}]
rect metal3 0.105 [expr {$p0 + 0.05}] 1.135 [expr {$p0 + 0.25}]
rect via3 0.15 [expr {$p0 + 0.05}] 0.35 [expr {$p0 + 0.25}]

# VDD across to the last leg column and the landing for the slice's VDD strap
rect metal1 1.29 [expr {$p0 + 0.505}] 2.47 [expr {$p0 + 0.805}]
strap_landing 1.92 [expr {$p0 + 0.505}] 1

# Upper n-well tap
rect nsd 2.24 [expr {$p0 + 0.70}] 2.54 [expr {$p0 + 1.12}]
cut nsc 2.39 [expr {$p0 + 0.91}]

# SECOND LEG
# VDD | BL | VDD | BLB | VDD with pg2 on all four gates, joined below the strip.
# The drain columns stop short of the top rail's landing.
rect pdiff 0.20 $b0 2.54 $b1
foreach x {0.54 1.05 1.56 2.07} {
    rect poly $x [expr {$b0 - 0.20}] [expr {$x + 0.13}] [expr {$b1 + 0.18}]
}
rect poly 0.54 [expr {$b0 - 0.20}] 2.20 [expr {$b0 - 0.07}]
rect poly 0.78 [expr {$b0 - 0.45}] 1.08 [expr {$b0 - 0.15}]
cut pc 0.93 [expr {$b0 - 0.30}]
rect metal1 0.76 [expr {$b0 - 0.495}] 1.095 [expr {$b0 - 0.205}]
rect via1 0.89 [expr {$b0 - 0.45}] 1.09 [expr {$b0 - 0.25}]
foreach x {0.27 1.29 2.31} {
    column pdc $x [expr {$b0 + 0.07}] [expr {$b1 - 0.07}]
}
pair pdc 0.78 [expr {$b0 + 0.07}] 0.94 [expr {$b0 + 0.23}]
pair pdc 0.78 [expr {$b0 + 0.41}] 0.94 [expr {$b0 + 0.57}]
pair metal1 0.78 [expr {$b0 + 0.02}] 0.94 [expr {$b0 + 0.62}]
pair metal1 0.755 [expr {$b0 + 0.06}] 0.965 [expr {$b0 + 0.35}]
pair via1 0.76 [expr {$b0 + 0.105}] 0.96 [expr {$b0 + 0.305}]
pair metal2 0.17 [expr {$b0 + 0.055}] 0.965 [expr {$b0 + 0.355}]

# METAL1
rect metal1 0.00 -0.13 $width 0.13
rect metal1 0.27 0.00 0.43 [expr {$w0 + 0.31}]
rect metal1 2.31 0.00 2.47 [expr {$w0 + 0.28}]
rect metal1 1.29 0.00 1.45 [expr {$a1 - 0.29}]
pair metal1 0.78 [expr {$a0 + 0.02}] 0.94 [expr {$e1 - 0.12}]
pair metal1 0.755 0.985 0.965 1.275
rect metal1 1.29 [expr {$a1 + 0.09}] 1.45 [expr {$n1 - 0.02}]
rect metal1 0.20 [expr {$w0 + 0.05}] 0.43 [expr {$w0 + 0.31}]
rect metal1 1.855 [expr {$w0 + 0.02}] 2.015 [expr {$w1 - 0.02}]
rect metal1 1.855 [expr {$w0 + 0.02}] 2.47 [expr {$w0 + 0.28}]
rect metal1 0.78 [expr {$w0 + 0.89}] 0.94 [expr {$w0 + 1.49}]

# VSS across the top of the strip and up the right of the logic
rect metal1 0.27 [expr {$mid + 0.02}] 0.43 [expr {$n1 + 0.38}]
rect metal1 0.27 [expr {$n1 + 0.16}] 2.47 [expr {$n1 + 0.38}]
rect metal1 2.31 [expr {$mid + 0.02}] 2.47 [expr {$sg + 0.65}]

# VDD up the left of the logic and on through both upper strips
rect metal1 0.27 [expr {$y0 + 0.02}] 0.43 [expr {$b1 - 0.02}]
rect metal1 0.27 [expr {$p0 + 0.475}] 1.45 [expr {$p0 + 0.635}]
rect metal1 1.29 [expr {$p0 + 0.02}] 1.45 [expr {$b1 - 0.02}]
rect metal1 2.31 [expr {$p0 + 0.505}] 2.47 [expr {$b1 - 0.02}]

# METAL2 TRACKS
# fastc on the left, wleb2 in the middle, slow on the right. The fastc and slow
# tracks start at the same height to keep the loads on BL and BLB matched.
rect metal2 0.89 [expr {$l1 + 0.075}] 1.09 [expr {$s0 + 0.295}]
rect metal1 0.865 [expr {$s0 + 0.005}] 1.115 [expr {$s0 + 0.295}]
rect via1 0.89 [expr {$s0 + 0.05}] 1.09 [expr {$s0 + 0.25}]
rect metal2 0.89 [expr {$p0 + 0.005}] 1.09 [expr {$b0 - 0.205}]
rect metal2 1.30 [expr {$wg2 - 0.335}] 1.50 [expr {$p0 - 0.205}]
rect metal1 1.63 [expr {$l1 + 0.075}] 1.955 [expr {$l1 + 0.365}]
tap 1.81 [expr {$l1 + 0.22}]
rect metal2 1.71 [expr {$l1 + 0.075}] 1.91 [expr {$sg + 0.525}]

# FASTC AND PG2 DOWN TO MPSL
# Both come down to MPSL on Metal3. fastc holds the only free Metal2 track through
# the logic, so pg2 goes from MNSL's drains to MPS3 on Metal4 along the left edge,
# 0.105 um in to stay clear of the mirrored neighbour's.
rect metal1 0.855 [expr {$w1 - 0.055}] 1.065 [expr {$w1 + 0.375}]
rect via1 0.86 [expr {$w1 - 0.01}] 1.06 [expr {$w1 + 0.19}]
rect metal2 0.86 [expr {$w1 - 0.055}] 1.79 [expr {$w1 + 0.235}]
rect via2 1.59 [expr {$w1 - 0.01}] 1.79 [expr {$w1 + 0.19}]
rect metal3 1.59 [expr {$w1 - 0.055}] 1.79 [expr {$l1 + 0.32}]
rect metal3 0.845 [expr {$l1 + 0.12}] 1.79 [expr {$l1 + 0.32}]
rect via2 0.89 [expr {$l1 + 0.12}] 1.09 [expr {$l1 + 0.32}]

rect metal1 0.755 [expr {$w0 + 0.875}] 0.965 [expr {$w0 + 1.165}]
rect via1 0.76 [expr {$w0 + 0.92}] 0.96 [expr {$w0 + 1.12}]
rect metal2 0.76 [expr {$w0 + 0.875}] 1.38 [expr {$w0 + 1.165}]
rect via2 1.18 [expr {$w0 + 0.92}] 1.38 [expr {$w0 + 1.12}]
rect metal3 1.18 [expr {$w0 + 0.875}] 1.38 [expr {$l0 + 0.615}]
rect via1 1.18 [expr {$l0 + 0.37}] 1.38 [expr {$l0 + 0.57}]
rect metal2 1.18 [expr {$l0 - 0.22}] 1.38 [expr {$l0 + 0.615}]
rect via2 1.18 [expr {$l0 + 0.37}] 1.38 [expr {$l0 + 0.57}]
rect metal3 0.105 [expr {$l0 + 0.37}] 1.38 [expr {$l0 + 0.57}]
rect via3 0.15 [expr {$l0 + 0.37}] 0.35 [expr {$l0 + 0.57}]
rect metal4 0.105 [expr {$l0 + 0.325}] 0.355 [expr {$p0 + 0.295}]

# Bit lines over the full height, with a jog to each drain column of the first leg
pair metal2 0.17 0.00 0.37 $height
pair via1 0.76 1.03 0.96 1.23
pair metal2 0.17 0.98 0.965 1.28

# SUPPLY LANDINGS
# The N strip splits VDD and the P strips split VSS on the lower metals, so Metal4
# joins each supply's landings, as the slice's straps do.
strap_landing 1.92 0.00 1
rect metal4 1.77 0.00 2.07 [expr {$p0 + 1.105}]

# VSS from the strip and from the top rail
rect metal1 0.27 [expr {$n0 - 0.01}] 0.43 [expr {$mid + 0.02}]
rect metal1 0.27 [expr {$n0 - 0.01}] 0.945 [expr {$n0 + 0.29}]
strap_landing 0.82 [expr {$n0 - 0.01}] 1
rect metal1 0.00 [expr {$height - 0.13}] $width [expr {$height + 0.13}]
set landing [expr {$height - 0.70}]
rect metal1 0.67 [expr {$height - 0.38}] 0.97 $height
rect via1 0.72 [expr {$height - 0.33}] 0.92 [expr {$height - 0.13}]
rect metal2 0.67 $landing 0.97 [expr {$height - 0.10}]
rect via2 0.72 [expr {$landing + 0.05}] 0.92 [expr {$landing + 0.25}]
rect metal3 0.67 $landing 0.97 [expr {$height - 0.10}]
rect via3 0.72 [expr {$height - 0.33}] 0.92 [expr {$height - 0.13}]
rect metal4 0.67 [expr {$n0 - 0.01}] 0.97 [expr {$height - 0.10}]

# PORTS
set index 0
foreach {name layer x y} [list \
        BL metal2 0.27 2.00 \
        BLB metal2 2.47 2.00 \
        PRE metal3 0.10 $pre_y \
        WLE metal3 0.10 [expr {$y0 + 0.28}] \
        FAST metal3 0.10 $fast_y \
        VDD metal1 1.37 0.00 \
        VSS metal1 1.37 $height] {
    pin $name $layer $x $y
    port make [incr index]
}
pin pg1 metal1 1.37 [expr {$w0 + 0.50}]
pin pg2 metal2 0.99 [expr {$p0 + 0.60}]
pin wleb metal1 1.30 [expr {$wg0 + 0.32}]
pin wleb2 metal2 1.40 [expr {$wg2 + 0.50}]
pin slow metal2 1.81 [expr {$wg1 + 0.50}]
pin fastc metal1 1.16 $wtop
pin np ndiff 0.90 [expr {$mid + 0.50}]

close_cell cb_precharge $width $height
quit -noprompt
