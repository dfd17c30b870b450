# Coordinates are in um from the cell's lower-left corner.
set width 2.74
set height 14.06
set centre [expr {$width / 2}]
source [file join [pwd] layout common.tcl]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
}

# Paint a shape and its mirror image about the centre line
proc pair {layer x1 y1 x2 y2} {
    global centre
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2*$centre - $x2}] $y1 [expr {2*$centre - $x1}] $y2
}

# Column of 0.16 um contacts at a pitch of 0.34 um from y1, inside y2
proc column {layer x y1 y2} {
    for {set y $y1} {$y + 0.16 <= $y2 + 1e-6} {set y [expr {$y + 0.34}]} {
        rect $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name center $layer
}

open_cell cb_precharge
box values -1 -1 [expr {$width + 1}] [expr {$height + 1}]
erase *

# WELLS
rect nwell -0.24 0.00 2.98 5.37
rect nwell -0.24 5.37 1.52 13.49

# BIT-LINE LOADS
# One strip: VDD | MPBL2 | BL | MPBL1 | VDD | MPBLB1 | BLB | MPBLB2 | VDD
# Inner gates are pg1 and join the equaliser's gate; outer gates are pg2.
rect pdiff 0.20 0.62 2.54 3.62
pair poly 0.54 0.44 0.67 3.99
pair poly 0.57 3.69 0.87 3.99
pair poly 1.05 0.42 1.18 3.82
rect poly 1.05 0.42 1.69 0.55
rect poly 1.05 3.69 1.69 3.82

# Equaliser MPEQ, gate on the centre line
rect pdiff 0.71 4.06 2.03 5.06
rect poly 1.305 3.69 1.435 5.43
rect poly 1.22 5.13 1.52 5.43

# N-well tap
rect nsd 0.20 4.13 0.50 4.77

# PRE INVERTER (MPPH, MNPH)
# Horizontal gates; P strip on the left in the well, N strip on the right.
# Rows from the bottom: pg1, VDD/VSS, pg1, VDD/VSS, pg1, VDD/VSS.
set inverter_rows {5.75 6.26 6.77 7.28 7.79 8.30}
rect pdiff 0.38 5.68 1.18 8.53
rect ndiff 1.86 5.68 2.36 8.53
foreach y {6.02 6.53 7.04 7.55 8.06} {
    rect poly 0.20 $y 2.54 [expr {$y + 0.13}]
}
rect poly 1.46 6.02 1.59 8.53
rect poly 1.25 8.19 1.55 8.53

# NAND (MPS1, MPS2, MNS1, MNS2)
# Lines L1 and L2 carry PRE on both sides, L3 carries slow on both sides,
# and L4 to L6 carry slow on the N side only.
# P rows: VDD, pg2, VDD, pg2; N rows: ns, pg2, ns, VSS, ns, VSS, ns.
rect pdiff 0.38 8.74 1.13 10.04
rect pdiff 0.38 10.04 0.98 10.57
rect ndiff 1.86 8.74 2.26 9.79
rect ndiff 1.86 9.79 2.36 12.10
foreach y {9.08 9.59} {
    rect poly 0.20 $y 2.44 [expr {$y + 0.13}]
}
rect poly 0.20 10.10 2.54 10.23
foreach y {10.61 11.12 11.63} {
    rect poly 1.53 $y 2.54 [expr {$y + 0.13}]
}
rect poly 1.20 8.74 1.33 9.72
rect poly 1.20 8.74 1.50 9.08
rect poly 1.53 10.10 1.66 12.10
rect poly 1.33 11.76 1.63 12.10

# Stepped strips: keep diffusion 0.07 um clear of each gate beyond its own channel
clear ndiff 2.26 9.72 2.36 9.79
clear pdiff 0.98 10.03 1.13 10.10

# FAST INVERTER (MPFS, MNFS)
# Both channels are narrower than their contact rows, so the contacts sit 0.14 um
# from the gate to keep the widened rows 0.07 um away from the gate's ends.
rect pdiff 0.54 12.31 0.84 12.61
rect pdiff 0.615 12.61 0.765 12.88
rect pdiff 0.54 12.88 0.84 13.18
rect ndiff 1.86 12.31 2.36 12.61
rect ndiff 2.06 12.61 2.36 12.88
rect ndiff 1.86 12.88 2.36 13.18
rect poly 0.435 12.68 2.54 12.81
rect poly 0.95 12.29 1.25 12.68

# Substrate tap
rect psd 1.86 13.40 2.54 13.70

# CONTACTS
# Bit-line loads: supply columns, then BL and BLB, then the outer gate pads
foreach x {0.27 1.29 2.31} {
    column pdc $x 0.72 3.55
}
foreach x {0.78 1.80} {
    column pdc $x 0.83 3.46
}
pair pc 0.64 3.76 0.80 3.92

# Equaliser, its gate (pg1) and the well tap
foreach x {0.78 1.80} {
    column pdc $x 4.22 4.92
}
rect pc 1.29 5.20 1.45 5.36
column nsc 0.27 4.20 4.77

# PRE inverter
foreach y $inverter_rows index {0 1 2 3 4 5} {
    set top [expr {$y + 0.16}]
    if {$index % 2 == 0} {
        rect pdc 0.61 $y 0.77 $top
        rect pdc 0.95 $y 1.11 $top
        rect ndc 1.93 $y 2.09 $top
    } else {
        rect pdc 0.45 $y 0.61 $top
        if {$index < 5} {
            rect pdc 0.79 $y 0.95 $top
        }
        rect ndc 2.13 $y 2.29 $top
    }
}
rect pc 1.32 8.30 1.48 8.46

# NAND: P rows VDD 8.81, pg2 9.32, VDD 9.83, pg2 10.34
rect pdc 0.45 8.81 0.61 8.97
rect pdc 0.79 9.32 0.95 9.48
rect pdc 0.45 9.83 0.61 9.99
rect pdc 0.75 10.34 0.91 10.50
rect ndc 1.93 8.81 2.09 8.97
rect ndc 1.93 9.32 2.09 9.48
foreach y {9.83 10.85 11.87} {
    rect ndc 1.93 $y 2.09 [expr {$y + 0.16}]
}
foreach y {10.34 11.36} {
    rect ndc 2.13 $y 2.29 [expr {$y + 0.16}]
}
rect pc 1.27 8.81 1.43 8.97
rect pc 1.40 11.87 1.56 12.03

# FAST inverter and the substrate tap
rect pdc 0.61 12.38 0.77 12.54
rect pdc 0.61 12.95 0.77 13.11
rect ndc 2.13 12.38 2.29 12.54
rect ndc 1.93 12.95 2.09 13.11
rect pc 1.02 12.38 1.18 12.54
rect psc 2.31 13.47 2.47 13.63

# METAL1
# Rails, the VDD column on the left and the VSS column on the right
rect metal1 0.00 -0.13 $width 0.13
rect metal1 0.00 [expr {$height - 0.13}] $width [expr {$height + 0.13}]
rect metal1 0.27 0.00 0.43 12.59
rect metal1 2.31 6.21 2.47 $height

# Bit-line loads
rect metal1 1.29 0.00 1.45 3.31
rect metal1 2.31 0.00 2.47 3.31
pair metal1 0.78 0.78 0.94 3.42
pair metal1 0.755 1.35 0.965 1.65
pair metal1 0.755 2.55 0.965 2.85
pair metal1 0.615 3.69 0.94 3.99

# Equaliser and pg1
pair metal1 0.78 4.17 0.94 4.77
pair metal1 0.755 4.32 0.965 4.62
rect metal1 1.29 5.15 1.45 8.00

# PRE inverter rows
foreach y $inverter_rows index {0 1 2 3 4 5} {
    set y1 [expr {$y - 0.05}]
    set y2 [expr {$y + 0.21}]
    if {$index % 2 == 0} {
        rect metal1 0.61 $y1 2.09 $y2
    } else {
        rect metal1 0.27 $y1 [expr {$index < 5 ? 0.95 : 0.61}] $y2
        rect metal1 2.13 $y1 2.47 $y2
    }
}
rect metal1 0.795 8.25 1.48 8.51

# NAND rows
rect metal1 0.27 8.76 0.61 9.02
rect metal1 0.79 9.27 2.09 9.53
rect metal1 0.27 9.78 0.61 10.04
rect metal1 0.79 9.27 0.95 10.55
rect metal1 0.75 10.29 0.95 10.55
foreach {y x} {8.81 1.73 9.83 1.73 10.85 1.76 11.87 1.76} {
    rect metal1 $x [expr {$y - 0.05}] 2.13 [expr {$y + 0.21}]
}
rect metal1 1.76 9.78 1.92 12.08
foreach y {10.34 11.36} {
    rect metal1 2.13 [expr {$y - 0.05}] 2.47 [expr {$y + 0.21}]
}
rect metal1 0.795 8.76 1.43 9.02

# FAST inverter rows and slow
rect metal1 0.27 12.33 0.77 12.59
rect metal1 2.13 12.33 2.47 12.59
rect metal1 0.61 12.90 2.09 13.16
rect metal1 1.40 11.82 1.56 13.16
rect metal1 0.995 12.16 1.205 12.61

# VIAS AND UPPER METALS
# Bit lines, full height, with jogs to the loads and the equaliser
pair metal2 0.17 0.00 0.37 $height
pair via1 0.76 1.40 0.96 1.60
pair via1 0.76 2.60 0.96 2.80
pair via1 0.76 4.37 0.96 4.57
pair metal2 0.17 1.35 0.965 1.65
pair metal2 0.17 2.55 0.965 2.85
pair metal2 0.17 4.32 0.965 4.62

# pg2: outer gate pads, tied by Metal2 and taken up the centre to the NAND
pair via1 0.62 3.74 0.82 3.94
rect metal2 0.615 3.69 2.125 3.99
rect metal2 1.27 3.69 1.47 9.55
rect via1 1.27 9.30 1.47 9.50

# ns: Metal2 hop over the pg2 row, kept short because it runs beside BLB
foreach y {8.81 9.83} {
    rect via1 1.78 [expr {$y - 0.02}] 1.98 [expr {$y + 0.18}]
}
rect metal2 1.78 8.74 1.98 10.06

# PRE: line on Metal3, dropped to both gate groups
rect via1 0.85 8.28 1.05 8.48
rect via1 0.85 8.79 1.05 8.99
rect metal2 0.85 8.23 1.05 9.04
rect via2 0.85 8.53 1.05 8.73
rect metal3 0.00 8.53 $width 8.73

# FAST: line on Metal3 with its Metal4 landing on the centre line
rect via1 1.00 12.36 1.20 12.56
rect metal2 1.00 12.11 1.20 12.83
rect via2 1.00 12.37 1.20 12.57
rect metal3 0.00 12.37 $width 12.57
rect via3 1.27 12.37 1.47 12.57
rect metal4 1.27 12.11 1.47 12.83

# VDD landing at x 1.92 near the bottom rail
rect metal1 1.77 0.00 2.07 0.60
rect via1 1.82 0.38 2.02 0.58
rect metal2 1.77 0.35 2.07 0.83
rect via2 1.82 0.45 2.02 0.65
rect metal3 1.77 0.35 2.07 0.83
rect via3 1.82 0.50 2.02 0.70
rect metal4 1.77 0.35 2.07 0.83

# VSS landing at x 0.82 near the top rail
set top [expr {$height - 0.35}]
rect metal1 0.67 [expr {$height - 0.65}] 0.97 $height
rect via1 0.72 [expr {$top - 0.25}] 0.92 [expr {$top - 0.05}]
rect metal2 0.67 [expr {$top - 0.48}] 0.97 $top
rect via2 0.72 [expr {$top - 0.25}] 0.92 [expr {$top - 0.05}]
rect metal3 0.67 [expr {$top - 0.48}] 0.97 $top
rect via3 0.72 [expr {$top - 0.25}] 0.92 [expr {$top - 0.05}]
rect metal4 0.67 [expr {$top - 0.48}] 0.97 $top

# PORTS
set index 0
foreach {name layer x y} [list \
        BL metal2 0.27 2.00 \
        BLB metal2 2.47 2.00 \
        PRE metal3 0.10 8.63 \
        FAST metal3 0.10 12.47 \
        VDD metal1 $centre 0.00 \
        VSS metal1 $centre $height] {
    pin $name $layer $x $y
    port make [incr index]
}
pin pg1 metal1 1.37 6.50
pin pg2 metal2 1.37 7.00
pin slow metal1 1.48 12.50
pin ns metal1 1.84 11.00

close_cell cb_precharge $width $height
quit -noprompt
