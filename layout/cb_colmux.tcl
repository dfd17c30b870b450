# Coordinates are in um from the lower-left corner; column 1 mirrors column 0 about x = 2.74.
set width 5.48
set height 9.12
source [file join [pwd] layout common.tcl]

open_cell cb_colmux
box values 0 0 $width $height
erase *

# DEVICES
# name, diffusion, left x, bottom y, finger width, fingers; gates run along x, fingers stack in y
set devices {
    MNBL0   ndiff 0.38 5.60 0.75 4
    MNBLB0  ndiff 1.61 5.60 0.75 4
    MNBLB1  ndiff 3.12 5.60 0.75 4
    MNBL1   ndiff 4.35 5.60 0.75 4
    MPBL0   pdiff 0.38 1.40 0.75 2
    MPBLB0  pdiff 1.61 1.40 0.75 2
    MPBLB1  pdiff 3.12 1.40 0.75 2
    MPBL1   pdiff 4.35 1.40 0.75 2
    MNSEL   ndiff 2.24 4.58 1.00 1
    MPSEL   pdiff 1.60 2.93 2.00 1
}
set nmos_y 5.60
set pmos_y 1.40
set mnsel_y 4.58
set mpsel_y 2.93

rect nwell -0.24 0.35 [expr {$width + 0.24}] 4.05

foreach {name diffusion x y w count} $devices {
    fingers $diffusion $x $y $w $count
}

# Taps: substrate under the VSS edge, n-well above the VDD edge
rect psd 0.40 8.15 5.08 8.45
cuts psc 0.47 5.01 8.30
rect nsd 0.40 0.59 5.08 0.89
cuts nsc 0.47 5.01 0.74

# POLY
# Gate spines in the column gaps; each ends on a contacted pad in the band between the rows
pair poly 1.305 [expr {$nmos_y + 0.34}] 1.435 [expr {$nmos_y + 2.00}]
pair poly 1.305 [expr {$pmos_y + 0.34}] 1.435 [expr {$pmos_y + 0.98}]
pair poly 1.305 4.58 1.435 [expr {$nmos_y + 0.34}]
pair poly 1.305 [expr {$pmos_y + 0.98}] 1.435 3.74

# Column 0 PMOS spine (A0) takes the MPSEL gate, column 1 NMOS spine (A0) takes the MNSEL gate
rect poly 1.305 [expr {$mpsel_y + 0.34}] 1.60 [expr {$mpsel_y + 0.47}]
rect poly 1.22 [expr {$mpsel_y + 0.34}] 1.52 3.74
rect poly 3.24 [expr {$mnsel_y + 0.34}] 4.175 [expr {$mnsel_y + 0.47}]
rect poly 3.96 4.58 4.26 [expr {$mnsel_y + 0.47}]

# a0b pads: column 0 NMOS spine, column 1 PMOS spine
rect poly 1.22 4.58 1.52 4.88
rect poly 3.96 3.44 4.26 3.74

rect pc 1.29 [expr {$mpsel_y + 0.58}] 1.45 [expr {$mpsel_y + 0.74}]
rect pc 4.03 [expr {$mnsel_y + 0.07}] 4.19 [expr {$mnsel_y + 0.23}]
rect pc 1.29 [expr {$mnsel_y + 0.07}] 1.45 [expr {$mnsel_y + 0.23}]
rect pc 4.03 [expr {$mpsel_y + 0.58}] 4.19 [expr {$mpsel_y + 0.74}]

# METAL1
rect metal1 0 -0.13 $width 0.13
rect metal1 0 [expr {$height - 0.13}] $width [expr {$height + 0.13}]
rect metal1 0.20 0.00 [expr {$width - 0.20}] 0.95
rect metal1 0.20 8.17 [expr {$width - 0.20}] $height

# Source/drain straps, each reaching its own Metal2 track
foreach k {0 1 2 3 4} {
    pair metal1 0.21 [expr {[region $nmos_y $k] - 0.15}] 1.11 [expr {[region $nmos_y $k] + 0.15}]
    pair metal1 1.63 [expr {[region $nmos_y $k] - 0.15}] 2.53 [expr {[region $nmos_y $k] + 0.15}]
}
foreach k {0 1 2} {
    pair metal1 0.21 [expr {[region $pmos_y $k] - 0.15}] 1.11 [expr {[region $pmos_y $k] + 0.15}]
    pair metal1 1.63 [expr {[region $pmos_y $k] - 0.15}] 2.53 [expr {[region $pmos_y $k] + 0.15}]
}

# Supplies down the column gaps to the selector rows
pair metal1 1.29 0.95 1.45 [expr {$mpsel_y + 0.28}]
pair metal1 1.29 [expr {$mnsel_y + 0.53}] 1.45 8.17

# Selector: VDD and VSS rows, a0b rows joined at the slice centre
# The rows run on under the outer bit lines, so that BL crosses the same rows as BLB; without
# them the bit-line loads of a column differ by 3% in the row of slices.
rect metal1 0.20 [expr {$mpsel_y + 0.02}] [expr {$width - 0.20}] [expr {$mpsel_y + 0.28}]
rect metal1 1.67 [expr {$mpsel_y + 0.53}] [expr {$width - 0.20}] [expr {$mpsel_y + 0.79}]
rect metal1 0.20 [expr {$mnsel_y + 0.02}] 3.17 [expr {$mnsel_y + 0.28}]
rect metal1 0.20 [expr {$mnsel_y + 0.53}] [expr {$width - 0.20}] [expr {$mnsel_y + 0.79}]
rect metal1 2.66 [expr {$mpsel_y + 0.53}] 2.82 [expr {$mnsel_y + 0.28}]

# A0 drops from the Metal3 line to the two A0 pads
set a0_y 4.03
rect metal1 1.265 [expr {$mpsel_y + 0.53}] 1.475 [expr {$mpsel_y + 1.05}]
rect via1 1.27 [expr {$mpsel_y + 0.80}] 1.47 [expr {$mpsel_y + 1.00}]
rect metal2 1.25 [expr {$mpsel_y + 0.755}] 1.49 [expr {$a0_y + 0.265}]
rect via2 1.27 [expr {$a0_y + 0.02}] 1.47 [expr {$a0_y + 0.22}]
rect metal1 3.985 [expr {$mnsel_y - 0.25}] 4.235 [expr {$mnsel_y + 0.28}]
rect via1 4.01 [expr {$mnsel_y - 0.20}] 4.21 [expr {$mnsel_y}]
rect metal2 3.99 [expr {$a0_y - 0.025}] 4.23 [expr {$mnsel_y + 0.045}]
rect via2 4.01 [expr {$a0_y + 0.02}] 4.21 [expr {$a0_y + 0.22}]
rect metal3 0 $a0_y $width [expr {$a0_y + 0.24}]

# METAL2 TRACKS
# Bit lines from the top edge down to their last strap; via pads stay 0.2 um off the slice edge
pair metal2 0.17 [expr {[region $pmos_y 1] - 0.145}] 0.37 $height
foreach y [list [region $nmos_y 0] [region $nmos_y 2] [region $nmos_y 4] [region $pmos_y 1]] {
    pair via1 0.215 [expr {$y - 0.10}] 0.415 [expr {$y + 0.10}]
    pair metal2 0.17 [expr {$y - 0.145}] 0.415 [expr {$y + 0.145}]
}
foreach y [list [region $nmos_y 0] [region $nmos_y 2] [region $nmos_y 4] [region $pmos_y 1]] {
    pair via1 2.325 [expr {$y - 0.10}] 2.525 [expr {$y + 0.10}]
    pair metal2 2.325 [expr {$y - 0.145}] 2.57 [expr {$y + 0.145}]
}
pair metal2 2.37 [expr {[region $pmos_y 1] - 0.145}] 2.57 $height

# DL and DLB risers over their strips
set dlb_bus_y 1.185
pair metal2 0.72 [expr {[region $pmos_y 0] - 0.145}] 0.92 [expr {[region $nmos_y 3] + 0.145}]
pair metal2 1.82 [expr {$dlb_bus_y - 0.025}] 2.02 [expr {[region $nmos_y 3] + 0.145}]
foreach y [list [region $pmos_y 0] [region $pmos_y 2] [region $nmos_y 1] [region $nmos_y 3]] {
    pair via1 0.72 [expr {$y - 0.10}] 0.92 [expr {$y + 0.10}]
    pair via1 1.82 [expr {$y - 0.10}] 2.02 [expr {$y + 0.10}]
}

# METAL3 BUSES
# DL on the level of the PMOS bit-line strap, DLB below the PMOS row
set dl_bus_y [expr {[region $pmos_y 1] - 0.12}]
rect metal3 0.67 $dl_bus_y [expr {$width - 0.67}] [expr {$dl_bus_y + 0.24}]
foreach x {0.82 1.37 4.66} {
    rect via2 [expr {$x - 0.10}] [expr {$dl_bus_y + 0.02}] [expr {$x + 0.10}] [expr {$dl_bus_y + 0.22}]
}
rect metal2 1.27 0 1.47 [expr {$dl_bus_y + 0.265}]
rect metal3 1.77 $dlb_bus_y 4.26 [expr {$dlb_bus_y + 0.24}]
foreach x {1.92 3.56 4.11} {
    rect via2 [expr {$x - 0.10}] [expr {$dlb_bus_y + 0.02}] [expr {$x + 0.10}] [expr {$dlb_bus_y + 0.22}]
}
rect metal2 4.01 0 4.21 [expr {$dlb_bus_y + 0.265}]

# METAL4 STRAP LANDINGS
strap_landing 1.92 0.35 1
strap_landing 3.56 0.35 1
strap_landing 0.82 8.17 0
strap_landing 4.66 8.17 0

# PORTS
set index 0
foreach {name layer x y} [list \
        BL0 metal2 0.27 [expr {$height - 0.25}] \
        BLB0 metal2 2.47 [expr {$height - 0.25}] \
        BL1 metal2 [expr {$width - 0.27}] [expr {$height - 0.25}] \
        BLB1 metal2 [expr {$width - 2.47}] [expr {$height - 0.25}] \
        A0 metal3 2.74 [expr {$a0_y + 0.12}] \
        DL metal2 1.37 0.25 \
        DLB metal2 4.11 0.25 \
        VDD metal1 2.74 0.00 \
        VSS metal1 2.74 $height] {
    pin $name $layer $x $y
    port make [incr index]
}
pin a0b metal1 2.74 4.00

close_cell cb_colmux $width $height
quit -noprompt
