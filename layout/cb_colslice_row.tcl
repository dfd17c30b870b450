# Three slices side by side, the outer two mirrored, as in the macro's row. Only
# the bitline loads of the middle slice are taken from it.
set width 5.48
set root [pwd]
file mkdir $root/build/layout/row
addpath $root/build/layout

set file [open $root/build/layout/cb_colslice.mag]
set slice [read $file]
close $file

# Magic saves the slice in 10 nm units, or in 5 nm units under "magscale 1 2" when its
# shapes need them.
set units 100.0
if {[regexp {magscale (\d+) (\d+)} $slice -> num den]} {
    set units [expr {100.0 * $den / $num}]
}
regexp {string FIXED_BBOX 0 0 \d+ (\d+)} $slice -> top
set height [expr {$top / $units}]

proc label_y {net} {
    global slice units
    if {![regexp "rlabel metal3 \[-0-9\]+ (\[-0-9\]+) \[-0-9\]+ \[-0-9\]+ \[0-9\]+ $net\n" $slice -> y]} {
        error "cb_colslice has no Metal3 label $net"
    }
    return [expr {$y / $units}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    paint $layer
    box values $x $y $x $y
    label $name center $layer
}

drc off
load cb_colslice_row -silent
erase *
box values 0 0 0 0
getcell cb_colslice h child 0 0 parent $width 0
identify left
getcell cb_colslice child 0 0 parent $width 0
identify middle
getcell cb_colslice h child 0 0 parent [expr {3 * $width}] 0
identify right

# Flat, because Magic's hierarchical extraction leaves part of the fringe of
# each outer bitline on the substrate although the neighbour shields it. The
# blocks' own labels are dropped, so that only the row's ports name nets.
flatten -nolabels cb_colslice_row_flat
load cb_colslice_row_flat

# PORTS
# Every bitline and every D is a port, so that a bench can hold each of them.
set edge [expr {$height - 0.10}]
foreach {prefix origin mirrored} {L 0 1 M 5.48 0 R 10.96 1} {
    foreach {net x} {BL0 0.27 BLB0 2.47 BLB1 3.01 BL1 5.21 D 2.44} {
        set y [expr {$net eq "D" ? 0.10 : $edge}]
        set at [expr {$mirrored ? $origin + $width - $x : $origin + $x}]
        pin $prefix$net metal2 $at $y
    }
}
foreach net {WLF PRE FAST A0 WE WLE} {
    pin $net metal3 [expr {$width + 0.40}] [label_y $net]
}
pin VDD metal4 [expr {$width + 1.92}] [expr {$height / 2}]
pin VSS metal4 [expr {$width + 0.82}] [expr {$height / 2}]

set index 0
foreach net {LBL0 LBLB0 LBLB1 LBL1 LD MBL0 MBLB0 MBLB1 MBL1 MD RBL0 RBLB0 RBLB1 RBL1 RD
             WLF PRE FAST A0 WE WLE VDD VSS} {
    port $net make [incr index]
}

extract path $root/build/layout/row
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $root/build/layout/row -o $root/build/layout/row/cb_colslice_row.spice cb_colslice_row_flat
quit -noprompt
