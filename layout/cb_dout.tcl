# Coordinates are in um from the lower-left corner of the slice.
set width 5.48
set height 5.22
source [file join [pwd] layout common.tcl]

open_cell cb_dout
box values 0 0 $width $height
erase *

# DEVICES
# name, diffusion, left x, bottom y, finger width, fingers, gate length; gates run along x, fingers stack in y
# The PMOS stack grows 0.10 with its longer gates and starts 0.10 lower to keep the n-well edge
# 0.31 from the NMOS.
set pmos_y 1.15
set nmos_y 3.19
set pmos_length 0.18
set devices [list \
    MP pdiff 3.10 $pmos_y 1.50 2 $pmos_length \
    MN ndiff 3.10 $nmos_y 0.50 1 0.13]

proc pmos_region {k} {
    global pmos_y pmos_length
    region $pmos_y $k $pmos_length
}

rect nwell -0.24 0.35 [expr {$width + 0.24}] 2.88

foreach {name diffusion x y w count length} $devices {
    fingers $diffusion $x $y $w $count $length
}

# Taps: substrate under the VSS edge, n-well above the VDD edge
rect psd 0.40 4.25 5.08 4.55
cuts psc 0.47 5.01 4.40
rect nsd 0.40 0.59 5.08 0.89
cuts nsc 0.47 5.01 0.74

# POLY
# Spine on the right joins the three gates; a stub carries the DLB contact
rect poly 3.78 [expr {$nmos_y + 0.34}] 4.80 [expr {$nmos_y + 0.47}]
rect poly 4.67 [expr {$pmos_y + 0.34}] 4.80 [expr {$nmos_y + 0.47}]
rect poly 3.96 2.73 4.80 3.03
rect pc 4.03 2.80 4.19 2.96

# METAL1
rect metal1 0 -0.13 $width 0.13
rect metal1 0 [expr {$height - 0.13}] $width [expr {$height + 0.13}]
rect metal1 0.20 0.00 [expr {$width - 0.20}] 0.95
rect metal1 0.20 4.27 [expr {$width - 0.20}] $height

# PMOS sources tied on the right down to the VDD band, drain strap reaching Q on the left.
# The lower source row now sits too close to the band for wide Metal1, so it joins it.
rect metal1 3.21 0.95 5.05 [expr {[pmos_region 0] + 0.15}]
rect metal1 3.21 [expr {[pmos_region 2] - 0.15}] 5.05 [expr {[pmos_region 2] + 0.15}]
rect metal1 4.85 0.95 5.05 [expr {[pmos_region 2] + 0.15}]
rect metal1 2.935 [expr {[pmos_region 1] - 0.15}] 4.49 [expr {[pmos_region 1] + 0.15}]

# NMOS drain to Q, source up to the VSS band
rect metal1 2.935 [expr {[region $nmos_y 0] - 0.15}] 3.55 [expr {[region $nmos_y 0] + 0.15}]
rect metal1 3.15 [expr {[region $nmos_y 1] - 0.15}] 3.55 4.27

# DLB from the gate contact up to its track
rect metal1 3.985 2.75 4.235 3.27
rect via1 4.01 3.02 4.21 3.22
rect metal2 4.01 2.975 4.21 $height

# METAL2 TRACKS
# Q leaves through the bottom edge; x 2.34 to 2.54 stays free for the D track
rect metal2 2.94 0 3.14 [expr {[region $nmos_y 0] + 0.145}]
foreach y [list [pmos_region 1] [region $nmos_y 0]] {
    rect via1 2.94 [expr {$y - 0.10}] 3.14 [expr {$y + 0.10}]
}

# METAL4 STRAP LANDINGS
strap_landing 1.92 0.35 1
strap_landing 3.56 0.35 1
strap_landing 0.82 4.27 0
strap_landing 4.66 4.27 0

# PORTS
set index 0
foreach {name layer x y} [list \
        DLB metal2 4.11 [expr {$height - 0.25}] \
        Q metal2 3.04 0.25 \
        VDD metal1 2.74 0.00 \
        VSS metal1 2.74 $height] {
    pin $name $layer $x $y
    port make [incr index]
}

close_cell cb_dout $width $height
quit -noprompt
