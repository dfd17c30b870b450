# Coordinates are in um from the lower-left corner; the stacks' right half mirrors the left about x = 2.74.
set width 5.48
set height 20.95
source [file join [pwd] layout common.tcl]

# Paint a shape and its mirror image about the slice centre
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc col {k} { expr {0.35 + 0.51 * $k} }
proc gate {k} { expr {0.605 + 0.51 * $k} }

# Diffusion strip from column k1 to k2 with a contact column at each listed column
proc strip {diffusion contact k1 k2 y1 y2 columns} {
    pair $diffusion [expr {[col $k1] - 0.15}] $y1 [expr {[col $k2] + 0.15}] $y2
    foreach k $columns {
        set x [col $k]
        pair $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
        pair metal1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
    }
}

proc gates {ks y1 y2} {
    foreach k $ks {
        set x [gate $k]
        pair poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
    }
}

proc via {layer x y} {
    pair $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Source/drain row on diffusion x1 to x2: contacts under a Metal1 strip, which may run on to xl or xr
proc row {contact x1 x2 y {xl {}} {xr {}}} {
    lassign [cuts $contact [expr {$x1 + 0.07}] [expr {$x2 - 0.07}] $y] left right
    if {$xl ne {}} { set left $xl }
    if {$xr ne {}} { set right $xr }
    rect metal1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}

# Diffusion extent of a finger stack whose first and last source/drain rows are at y1 and y2
proc span {y1 y2} { list [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] }

proc line {y x1 x2} {
    rect poly $x1 [expr {$y - 0.065}] $x2 [expr {$y + 0.065}]
}

# Contacted poly pad at (x, y), joined to the gate line at yline
proc gate_pad {x y {yline {}}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$yline ne {}} {
        set low [expr {min($y, $yline) - 0.065}]
        set high [expr {max($y, $yline) + 0.065}]
        rect poly [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.175}]
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
}

# Via2 from a Metal2 track onto a Metal3 line drawn separately
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.12}] [expr {$y - 0.145}] [expr {$x + 0.12}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

open_cell cb_write
box values 0 0 $width $height
erase *

# RAILS
rect metal1 0 -0.13 $width 0.13
rect metal1 0 [expr {$height - 0.13}] $width [expr {$height + 0.13}]

# STACKS
# Left half drives DL through the db gates, right half DLB through the D gates
strip ndiff ndc 0 4 1.20 3.20 {0 1 2 3 4}
strip ndiff ndc 0 4 4.70 6.70 {0 1 2 3 4}
strip ndiff ndc 0 4 7.58 10.08 {0 1 2 3 4}

# Tail strip: VSS | WE | n4 | WE | VSS | slow | n8 | slow | VSS
gates {0 1 2 3} 0.74 3.38
foreach k {0 2 4} {
    set x [col $k]
    pair metal1 [expr {$x - 0.08}] -0.13 [expr {$x + 0.08}] 1.22
    pair psc [expr {$x - 0.08}] 0.42 [expr {$x + 0.08}] 0.58
}
rect psd 0.20 0.35 5.28 0.65
pair metal1 1.80 3.18 1.96 4.20
pair metal1 0.755 2.055 0.965 2.345
via via1 0.86 2.20

# Tail gates: WE contacted at 0.86, slow bridged across the centre
pair poly 0.54 0.74 1.18 1.04
rect poly 1.56 0.74 3.92 1.04
foreach x {0.86 1.88} {
    rect pc [expr {$x - 0.08}] 0.81 [expr {$x + 0.08}] 0.97
    rect metal1 [expr {$x - 0.16}] 0.745 [expr {$x + 0.16}] 1.035
    rect via1 [expr {$x - 0.10}] 0.79 [expr {$x + 0.10}] 0.99
}
rect pc 4.54 0.81 4.70 0.97
rect metal1 4.46 0.745 4.78 1.035
rect via1 4.52 0.79 4.72 0.99

# Second leg: n8 | db | n7 | en2 | DL | en2 | n7 | db | n8
gates {1 2} 3.64 6.88
gates {0 3} 4.52 11.00
pair metal1 0.27 4.04 2.47 4.20
pair metal1 0.78 4.38 1.96 4.54
foreach k {0 4} { pair metal1 [expr {[col $k] - 0.08}] 4.04 [expr {[col $k] + 0.08}] 4.72 }
foreach k {1 3} { pair metal1 [expr {[col $k] - 0.08}] 4.38 [expr {[col $k] + 0.08}] 4.72 }
rect poly 1.05 3.64 4.43 3.77
rect poly 2.89 3.56 3.19 3.86
rect pc 2.96 3.63 3.12 3.79
rect metal1 2.88 3.565 3.20 3.855
rect via1 2.94 3.61 3.14 3.81

# First leg: n4 | db | n3 | en | DL | en | n3 | db | n4
gates {1 2} 7.40 10.52
pair metal1 0.27 6.86 2.47 7.07
pair metal1 0.78 7.25 1.96 7.41
foreach k {0 4} { pair metal1 [expr {[col $k] - 0.08}] 6.86 [expr {[col $k] + 0.08}] 7.60 }
foreach k {1 3} { pair metal1 [expr {[col $k] - 0.08}] 7.25 [expr {[col $k] + 0.08}] 7.60 }
via via1 0.86 6.965

# Data-line vias
foreach y {5.70 8.83} {
    pair metal1 1.265 [expr {$y - 0.145}] 1.475 [expr {$y + 0.145}]
    via via1 1.37 $y
}

# Enable gates joined by the en strap; data gates bridged above
pair poly 1.05 10.22 1.69 10.52
pair pc 1.29 10.29 1.45 10.45
rect metal1 1.29 10.24 4.19 10.50
pair poly 0.54 10.70 2.20 11.00
rect pc 0.78 10.77 0.94 10.93
rect metal1 0.73 10.65 0.99 11.00
rect via1 0.76 10.75 0.96 10.95
rect pc 3.37 10.77 3.53 10.93
rect metal1 2.295 10.72 3.53 10.98
rect via1 2.34 10.75 2.54 10.95

# LOGIC
# Gate lines run along x, each shared by a PMOS finger on the left (in the n-well) and an NMOS
# finger on the right. Rows are 0.51 apart, the contacted pitch; a break between two diffusions
# costs the same.
set xp 0.60 ;# PMOS left edge
set xn 3.22 ;# NMOS left edge
set xc 2.93 ;# contact column in the gap between them

set y 11.32
foreach name {e0 e1 e2 e3 f1 f2 b0 b1 b2 d0 d1 s0 s1 a0 a1 a2 a3 a4} {
    set $name $y
    set y [expr {$y + 0.51}]
}

foreach {name row} [list enb0 $e0 enb1 $e1 enb2 $e2 en2b0 $e3 en2b1 $f1 \
        en $b0 slow $b1 d $d0 fast $s0 we $a0 wle $a1 wle2 $a2 we2 $a3] {
    set g_$name [expr {$row + 0.255}]
}

# name, diffusion, left x, finger width, bottom and top of its diffusion
set devices [list \
    MPEN pdiff $xp 2.00 [span $e0 $e3] \
    MNEN ndiff $xn 1.00 [span $e0 $e3] \
    MPE2 pdiff $xp 2.00 [span $e3 $f1] \
    MNE2 ndiff $xn 1.00 [span $e3 $f2] \
    MPA2 pdiff $xp 0.60 [span $b0 $b1] \
    MNA2 ndiff $xn 0.80 [span $b0 $b1] \
    MPB2 pdiff $xp 0.60 [span $b1 $b2] \
    MNB2 ndiff $xn 0.80 [span $b1 $b2] \
    MPDB pdiff $xp 1.20 [span $d0 $d1] \
    MNDB ndiff $xn 0.60 [span $d0 $d1] \
    MNFS ndiff $xn 0.60 [span $s0 $s1] \
    MPEB pdiff $xp 0.60 [list [expr {$a0 - 0.15}] [expr {$a1 + 0.12}]] \
    MPEA pdiff $xp 0.30 [span $a1 $a2] \
    MNEB ndiff $xn 1.50 [span $a0 $a4] \
    MNEA ndiff $xn 1.70 [list [expr {$a1 - 0.12}] [expr {$a3 + 0.12}]]]

# The wider parts of MPEB and MNEA stop 0.07 short of the next, narrower gate, which keeps that
# gate's poly clear of the diffusion beside it.
foreach {name diffusion x w extent} $devices {
    rect $diffusion $x [lindex $extent 0] [expr {$x + $w}] [lindex $extent 1]
}

rect nwell -0.24 [expr {$e0 - 0.46}] 2.91 [expr {$height - 0.35}]

# VDD down the left edge of the PMOS rows
rect metal1 0.20 [expr {$e1 - 0.13}] 0.40 $height

# EN AND EN2 INVERTERS
# en | enb | VDD, VSS | enb | en | enb | VDD, VSS | en2b | en2 | en2b | VSS
# MPE2 keeps only the lower of its two fingers; the upper en2b line starts in the gap.
foreach y [list $e0 $e2 $f1] {
    row pdc $xp [expr {$xp + 2.00}] $y {} 3.40
    row ndc $xn [expr {$xn + 1.00}] $y
}
foreach y [list $e1 $e3] {
    row pdc $xp [expr {$xp + 2.00}] $y 0.20
}
foreach y [list $e1 $e3 $f2] {
    row ndc $xn [expr {$xn + 1.00}] $y
    via1_at 3.60 $y
}
foreach y [list $g_enb0 $g_enb1 $g_enb2 $g_en2b0] {
    line $y 0.42 4.40
}
line $g_en2b1 2.81 4.40

# en: riser to the strap, the two drain rows joined in the gap, then up the outside to MNA2
rect metal1 3.85 10.50 4.15 $e0
rect metal1 2.76 [expr {$e0 - 0.13}] 3.00 [expr {$e2 + 0.13}]
rect metal1 4.14 [expr {$e2 - 0.13}] 4.65 [expr {$e2 + 0.13}]
rect metal1 4.39 [expr {$e2 - 0.13}] 4.65 [expr {$g_en + 0.145}]

# enb gates joined in the gap, contacted outside the NMOS on the enb track
rect poly 2.81 [expr {$g_enb0 - 0.065}] 2.94 [expr {$g_enb2 + 0.065}]
line $g_enb0 4.40 4.77
gate_pad 4.62 $g_enb0
via1_at 4.62 $g_enb0

# en2 onto its track; en2b gates joined in the gap and contacted below the NAND
via1_at 3.04 $f1
rect poly 2.81 [expr {$g_en2b0 - 0.065}] 2.94 $f2
gate_pad $xc $f2 $g_en2b1

# NAND EN2B
# VDD, en2b | en | en2b, n9 | slow | VDD, VSS
row pdc $xp [expr {$xp + 0.60}] $b0 0.20
row ndc $xn [expr {$xn + 0.80}] $b0 2.825
row pdc $xp [expr {$xp + 0.60}] $b1 {} 3.035
row pdc $xp [expr {$xp + 0.60}] $b2 0.20
row ndc $xn [expr {$xn + 0.80}] $b2
via1_at 3.60 $b2
rect metal1 2.825 [expr {$f2 - 0.145}] 3.035 [expr {$b1 + 0.13}]
line $g_en 0.42 4.67
gate_pad 4.52 $g_en
line $g_slow 0.42 4.20
gate_pad 1.88 $b2 $g_slow
via1_at 1.88 $b2

# DB INVERTER
# VDD, VSS | D | db
row pdc $xp [expr {$xp + 1.20}] $d0 0.20
row ndc $xn [expr {$xn + 0.60}] $d0 {} 3.80
via1_at 3.60 $d0
row pdc $xp [expr {$xp + 1.20}] $d1 0.755 3.60
row ndc $xn [expr {$xn + 0.60}] $d1
via1_at 0.86 $d1
line $g_d 0.42 4.00
gate_pad 2.44 $d0 $g_d
via1_at 2.44 $d0

# SLOW INVERTER
# VSS | FAST | slow on the NMOS side. The 0.5 um PMOS gate does not fit between two rows, so the
# PMOS lies along row s1 instead (VDD | FAST | slow from the left) with its gate standing on the
# FAST line. It sits 0.03 above the row to clear that line and 0.21 right of MPEB.
row ndc $xn [expr {$xn + 0.60}] $s0 {} 3.80
via1_at 3.60 $s0
row ndc $xn [expr {$xn + 0.60}] $s1
line $g_fast 1.75 4.00
gate_pad 2.44 $s0 $g_fast
via1_at 2.44 $s0

set mpfs_y [expr {$s1 + 0.03}]
rect pdiff 1.41 [expr {$mpfs_y - 0.15}] 2.59 [expr {$mpfs_y + 0.15}]
rect poly 1.75 [expr {$g_fast - 0.065}] 2.25 [expr {$mpfs_y + 0.33}]
foreach x {1.48 2.36} {
    rect pdc $x [expr {$mpfs_y - 0.08}] [expr {$x + 0.16}] [expr {$mpfs_y + 0.08}]
}
rect metal1 0.20 [expr {$mpfs_y - 0.13}] 1.64 [expr {$mpfs_y + 0.13}]
rect metal1 2.36 [expr {$s1 - 0.13}] 3.60 [expr {$mpfs_y + 0.13}]
via1_at 2.75 $mpfs_y
rect metal2 1.78 [expr {$mpfs_y - 0.145}] 2.75 [expr {$mpfs_y + 0.145}]

# NAND ENB
# VDD, VSS | WE | enb, ne | WLE | VDD, enb | WLE | ne | WE | VSS
# The two ne rows are joined in the gap; the PMOS enb drain reaches its track on Metal3.
row pdc $xp [expr {$xp + 0.60}] $a0 0.20
row ndc $xn [expr {$xn + 1.50}] $a0
via1_at 3.60 $a0
row pdc $xp [expr {$xp + 0.30}] $a1 {} 2.545
via1_at 2.44 $a1
row ndc $xn [expr {$xn + 1.50}] $a1 2.76
row pdc $xp [expr {$xp + 0.30}] $a2 0.20
row ndc $xn [expr {$xn + 1.70}] $a2
via1_at 4.62 $a2
row ndc $xn [expr {$xn + 1.50}] $a3 2.76
row ndc $xn [expr {$xn + 1.50}] $a4 0.695 4.785
via1_at 3.60 $a4
rect metal1 2.76 [expr {$a1 - 0.13}] 3.00 [expr {$a3 + 0.13}]

# WE gates contacted on the WE track at the right edge, WLE gates bridged in the gap.
# The WE pads sit 0.085 off their lines, away from the wider MNEA diffusion.
set we_low [expr {$g_we - 0.085}]
set we_high [expr {$g_we2 + 0.085}]
foreach {y line} [list $we_low $g_we $we_high $g_we2] {
    gate_pad 5.13 $y $line
    via1_at 5.13 $y
}
line $g_we 0.42 5.28
line $g_wle 0.42 5.10
line $g_wle2 1.73 5.10
line $g_we2 3.04 5.28
rect poly 1.73 [expr {$g_wle - 0.065}] 2.03 [expr {$g_wle2 + 0.065}]
gate_pad 1.88 $a2
via1_at 1.88 $a2

# N-well tap in the corner above MPEA
rect nsd $xp [expr {$a3 - 0.15}] 1.50 [expr {$a3 + 0.15}]
row nsc $xp 1.50 $a3 0.20

# METAL2 TRACKS
rect metal2 1.27 0.355 1.47 $height
rect metal2 4.01 0 4.21 $height
rect metal2 2.34 0 2.54 [expr {$d0 + 0.145}]
pair metal2 0.76 2.055 0.96 7.11
pair metal2 0.25 0.745 0.96 1.035
rect metal2 1.78 0.745 1.98 [expr {$mpfs_y + 0.145}]
rect metal2 2.94 3.565 3.14 [expr {$f1 + 0.145}]
rect metal2 0.76 10.705 0.96 [expr {$d1 + 0.145}]
rect metal2 4.52 [expr {$g_enb0 - 0.145}] 4.72 [expr {$a2 + 0.145}]

# Supply riser for the logic above; its via keeps clear of the edge, where cb_dout lands VDD at x 3.56
rect metal1 3.495 -0.13 3.705 0.645
rect via1 3.50 0.40 3.70 0.60
rect metal2 3.50 0.355 3.70 [expr {$a4 + 0.145}]

# METAL3 LINES
set fast_y 16.45
set we_y 17.55
set jump_y 18.06
set wle_y 18.55
foreach y [list $fast_y $we_y $wle_y] {
    rect metal3 0 [expr {$y - 0.12}] $width [expr {$y + 0.12}]
}
rect metal2 0.25 0.745 0.45 [expr {$we_y + 0.145}]
rect metal2 5.03 0.745 5.23 [expr {$we_high + 0.145}]
via2_at 0.35 $we_y
via2_at 5.13 $we_y
rect metal2 2.34 [expr {$fast_y - 0.145}] 2.54 [expr {$s0 + 0.145}]
via2_at 2.44 $fast_y
rect metal2 1.78 [expr {$wle_y - 0.145}] 1.98 [expr {$a2 + 0.145}]
via2_at 1.88 $wle_y
rect metal2 2.34 [expr {$jump_y - 0.145}] 2.54 [expr {$a1 + 0.145}]
via2_at 2.44 $jump_y
via2_at 4.62 $jump_y
rect metal3 2.29 [expr {$jump_y - 0.12}] 4.77 [expr {$jump_y + 0.12}]

# METAL4 LANDINGS
foreach x {1.37 4.11} {
    rect via3 [expr {$x - 0.10}] [expr {$fast_y - 0.10}] [expr {$x + 0.10}] [expr {$fast_y + 0.10}]
    rect metal4 [expr {$x - 0.15}] [expr {$fast_y - 0.30}] [expr {$x + 0.15}] [expr {$fast_y + 0.30}]
}
strap_landing 0.82 [expr {$a4 - 0.15}] 1
strap_landing 4.66 [expr {$a4 - 0.15}] 1
strap_landing 1.92 [expr {$height - 0.95}] 0
rect metal1 1.795 [expr {$height - 0.65}] 2.045 $height

# The VSS riser runs up beside the 3.56 strap, so that landing drops to Metal2 at x 2.93
set y [expr {$height - 0.95}]
rect metal1 2.805 [expr {$y + 0.30}] 3.055 $height
rect via1 2.83 [expr {$y + 0.35}] 3.03 [expr {$y + 0.55}]
rect metal2 2.78 $y 3.08 [expr {$y + 0.60}]
rect via2 2.83 [expr {$y + 0.05}] 3.03 [expr {$y + 0.25}]
rect metal3 2.78 $y 3.71 [expr {$y + 0.60}]
rect via3 3.46 [expr {$y + 0.35}] 3.66 [expr {$y + 0.55}]
rect metal4 3.41 $y 3.71 [expr {$y + 0.60}]

# PORTS
set index 0
foreach {name layer x y} [list \
        DL metal2 1.37 [expr {$height - 0.25}] \
        DLB metal2 4.11 [expr {$height - 0.25}] \
        D metal2 2.44 0.25 \
        WE metal3 2.74 $we_y \
        WLE metal3 2.74 $wle_y \
        FAST metal3 2.74 $fast_y \
        VDD metal1 2.74 $height \
        VSS metal1 2.74 0.00] {
    pin $name $layer $x $y
    port make [incr index]
}
pin en metal1 2.74 10.37
pin enb metal2 4.62 15.00
pin en2 metal2 3.04 5.20
pin en2b metal1 $xc $b0
pin slow metal2 1.88 5.20
pin db metal2 0.86 12.00

close_cell cb_write $width $height
quit -noprompt
