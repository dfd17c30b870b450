# Shared by the layout scripts, which run from the project's root. Coordinates are in um.
set root [pwd]
file mkdir $root/build/layout

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Paint a shape and its mirror image about the slice centre line
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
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

# Row of contact cuts centred between x1 and x2 on height y; returns the x extent of the cuts
proc cuts {layer x1 x2 y} {
    set count [expr {int(($x2 - $x1 + 0.18 + 1e-6) / 0.34)}]
    set start [expr {($x1 + $x2 - $count * 0.34 + 0.18) / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$start + $index * 0.34}]
        rect $layer $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
    return [list $start [expr {$start + $count * 0.34 - 0.18}]]
}

# Centre height of source/drain region k of a device drawn at y, with gates of the given length
proc region {y k {length 0.13}} {
    return [expr {$y + 0.15 + ($length + 0.38) * $k}]
}

# Device of stacked fingers with gates along x, contacted between and outside them
proc fingers {diffusion x y w count {length 0.13}} {
    set top [expr {$y + 0.68 + $length * $count + 0.38 * ($count - 1)}]
    rect $diffusion $x $y [expr {$x + $w}] $top
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$y + 0.34 + ($length + 0.38) * $k}]
        rect poly [expr {$x - 0.18}] $gate [expr {$x + $w + 0.18}] [expr {$gate + $length}]
    }
    set contact [expr {$diffusion eq "ndiff" ? "ndc" : "pdc"}]
    for {set k 0} {$k <= $count} {incr k} {
        cuts $contact [expr {$x + 0.07}] [expr {$x + $w - 0.07}] [region $y $k $length]
    }
}

# A cell saved by an earlier run would keep its old shapes, so it goes first.
proc open_cell {name} {
    global root
    drc off
    file delete -force $root/build/layout/$name.mag
    load $name -silent
}

# Abutment box in internal units, without the rails and wells that overhang it;
# then Magic's full DRC, the .mag and the GDS.
proc close_cell {name width height} {
    global root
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
    save $name
    cd $root
    gds write $root/build/layout/$name.gds
}
