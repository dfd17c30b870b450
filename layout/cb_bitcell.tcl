# Coordinates are in um, x measured from the cell's vertical centre line.
set width 2.74
set height 2.38
set centre [expr {$width / 2}]
source [file join [pwd] layout common.tcl]

proc rect {layer x1 y1 x2 y2} {
    global centre
    box values [expr {$centre + $x1}] $y1 [expr {$centre + $x2}] $y2
    paint $layer
}

# Paint a shape and its mirror image about the centre line
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc pin {name layer x y} {
    global centre
    box values [expr {$centre + $x}] $y [expr {$centre + $x}] $y
    label $name center $layer
}

open_cell cb_bitcell
box values 0 0 $width $height
erase *

# DEVICES
# name, diffusion, gate centre x, channel bottom y, w, l
set devices {
    MPD1 ndiff -0.255 0.66  0.40 0.13
    MPD2 ndiff  0.255 0.66  0.40 0.13
    MPG1 ndiff -0.795 0.76  0.20 0.13
    MPG2 ndiff  0.795 0.76  0.20 0.13
    MPU1 pdiff -0.345 1.915 0.15 0.25
    MPU2 pdiff  0.345 1.915 0.15 0.25
}

rect nwell -1.61 1.53 1.61 2.62

foreach {name diffusion x y w l} $devices {
    rect $diffusion [expr {$x - $l/2 - 0.07}] $y [expr {$x + $l/2 + 0.07}] [expr {$y + $w}]
}

# N strip: BL | MPG1 | Q | MPD1 | VSS | MPD2 | QB | MPG2 | BLB
rect ndiff -0.66 0.66 0.66 1.06
pair ndiff -0.93 0.76 -0.66 0.96
pair ndiff -1.23 0.71 -0.93 1.01

# P strip: Q | MPU1 | VDD | MPU2 | QB, widened only at the contacts
# The wide parts reach 0.18 um below the VDD edge, so that the generated pSD meets its mirror
# image at the edge instead of leaving a notch.
rect pdiff -0.84 1.915 0.84 2.065
rect pdiff -0.15 1.84 0.15 2.20
pair pdiff -0.84 1.84 -0.54 2.20

# Taps: substrate under the VSS rail, n-well at the top corners
rect psd -0.40 0.00 0.40 0.32
pair nsd -1.37 1.98 -1.05 2.38

# POLY
foreach {name diffusion x y w l} $devices {
    rect poly [expr {$x - $l/2}] [expr {$y - 0.18}] [expr {$x + $l/2}] [expr {$y + $w + 0.18}]
}

# Gate of MPD1 and MPU1 (node QB), contacted on the lower track
rect poly -0.32 0.48 -0.19 1.13
rect poly -0.40 1.13 -0.10 1.43
rect poly -0.47 1.43 -0.22 2.25

# Gate of MPD2 and MPU2 (node Q), contacted on the upper track
rect poly 0.19 0.48 0.32 1.47
rect poly 0.10 1.47 0.40 1.77
rect poly 0.22 1.77 0.47 2.25

# Access gates, each with a pad for the word-line stack
pair poly -0.86 0.29 -0.73 1.14
pair poly -0.80 0.29 -0.50 0.59

# CONTACTS
pair ndc -1.16 0.78 -1.00 0.94
pair ndc -0.59 0.75 -0.43 0.91
rect ndc -0.08 0.75 0.08 0.91
rect pdc -0.08 1.91 0.08 2.07
pair pdc -0.77 1.91 -0.61 2.07
rect pc -0.33 1.20 -0.17 1.36
rect pc 0.17 1.54 0.33 1.70
pair pc -0.73 0.36 -0.57 0.52
rect psc -0.08 0.09 0.08 0.25
pair nsc -1.28 2.13 -1.12 2.29

# METAL1
rect metal1 -1.37 -0.13 1.37 0.13
rect metal1 -1.37 [expr {$height - 0.13}] 1.37 [expr {$height + 0.13}]
rect metal1 -0.08 0.00 0.08 0.96
rect metal1 -0.13 1.91 0.13 $height
pair metal1 -1.28 2.08 -1.12 $height

# Storage nodes: riser from the N contact to the P contact, then a track to the far gate
pair metal1 -0.77 0.75 -0.61 2.07
pair metal1 -0.82 1.91 -0.56 2.07
pair metal1 -0.77 0.75 -0.38 0.91
rect metal1 -0.77 1.54 0.38 1.70
rect metal1 -0.38 1.20 0.77 1.36

# Bit-line and word-line landings
pair metal1 -1.21 0.71 -0.99 1.13
pair metal1 -0.86 0.33 -0.46 0.57

# VIAS AND UPPER METALS
pair via1 -1.20 0.76 -1.00 0.96
pair metal2 -1.20 0.00 -1.00 $height
pair via1 -0.75 0.34 -0.55 0.54
pair metal2 -0.775 0.14 -0.525 0.74
pair via2 -0.75 0.34 -0.55 0.54
rect metal3 -1.37 0.34 1.37 0.54

# PORTS
set index 0
foreach {name layer x y} [list \
        BL metal2 -1.10 1.20 \
        BLB metal2 1.10 1.20 \
        WL metal3 0.00 0.44 \
        VDD metal1 0.00 $height \
        VSS metal1 0.00 0.00] {
    pin $name $layer $x $y
    port make [incr index]
}
pin Q metal1 -0.69 1.40
pin QB metal1 0.69 1.40

close_cell cb_bitcell $width $height
quit -noprompt
