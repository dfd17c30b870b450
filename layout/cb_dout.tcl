# Coordinates are in um from the lower-left corner of the slice.
set width 5.48
set height 5.22
set root [pwd]
file mkdir $root/build/layout

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
}

# Row of contact cuts centred between x1 and x2, centred on y
proc cuts {layer x1 x2 y} {
    set count [expr {int(($x2 - $x1 + 0.18 + 1e-6) / 0.34)}]
    set start [expr {($x1 + $x2 - $count * 0.34 + 0.18) / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$start + $index * 0.34}]
        rect $layer $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
}

# Centre height of source/drain region k of a device drawn at y
proc region {y k} {
    return [expr {$y + 0.15 + 0.51 * $k}]
}

# Via stack from Metal1 to a Metal4 strap pad, 0.30 x 0.60 um, bottom at y.
# Via2 sits at the other end of the pad from via1 and via3, so that no cuts stack.
proc strap_landing {x y via1_low} {
    if {$via1_low} {
        set odd [expr {$y + 0.05}]
        set even [expr {$y + 0.35}]
    } else {
        set odd [expr {$y + 0.35}]
        set even [expr {$y + 0.05}]
    }
    rect metal1 [expr {$x - 0.125}] [expr {$odd - 0.05}] [expr {$x + 0.125}] [expr {$odd + 0.25}]
    rect via1 [expr {$x - 0.10}] $odd [expr {$x + 0.10}] [expr {$odd + 0.20}]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.60}]
    rect via2 [expr {$x - 0.10}] $even [expr {$x + 0.10}] [expr {$even + 0.20}]
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.60}]
    rect via3 [expr {$x - 0.10}] $odd [expr {$x + 0.10}] [expr {$odd + 0.20}]
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.60}]
}

drc off
# A cell saved by an earlier run would keep its old shapes, so it goes first.
file delete -force $root/build/layout/cb_dout.mag
load cb_dout -silent
box values 0 0 $width $height
erase *

# DEVICES
# name, diffusion, left x, bottom y, finger width, fingers; gates run along x, fingers stack in y
set devices {
    MP pdiff 3.10 1.25 1.50 2
    MN ndiff 3.10 3.19 0.50 1
}
set pmos_y 1.25
set nmos_y 3.19

rect nwell -0.24 0.35 [expr {$width + 0.24}] 2.88

foreach {name diffusion x y w fingers} $devices {
    set length [expr {0.68 + 0.13 * $fingers + 0.38 * ($fingers - 1)}]
    rect $diffusion $x $y [expr {$x + $w}] [expr {$y + $length}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gate [expr {$y + 0.34 + 0.51 * $k}]
        rect poly [expr {$x - 0.18}] $gate [expr {$x + $w + 0.18}] [expr {$gate + 0.13}]
    }
    set contact [expr {$diffusion eq "ndiff" ? "ndc" : "pdc"}]
    for {set k 0} {$k <= $fingers} {incr k} {
        cuts $contact [expr {$x + 0.07}] [expr {$x + $w - 0.07}] [region $y $k]
    }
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

# PMOS sources tied on the right down to the VDD band, drain strap reaching Q on the left
rect metal1 3.21 [expr {[region $pmos_y 0] - 0.15}] 5.05 [expr {[region $pmos_y 0] + 0.15}]
rect metal1 3.21 [expr {[region $pmos_y 2] - 0.15}] 5.05 [expr {[region $pmos_y 2] + 0.15}]
rect metal1 4.85 0.95 5.05 [expr {[region $pmos_y 2] + 0.15}]
rect metal1 2.935 [expr {[region $pmos_y 1] - 0.15}] 4.49 [expr {[region $pmos_y 1] + 0.15}]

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
foreach y [list [region $pmos_y 1] [region $nmos_y 0]] {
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

# Abutment box in internal units, without the rails and wells that overhang it
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "magic drc count: [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes]): [lrange $boxes 0 2]"
}

cd $root/build/layout
save cb_dout
cd $root
gds write $root/build/layout/cb_dout.gds
quit -noprompt
