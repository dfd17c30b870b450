# Coordinates are in um from the lower-left corner; column 1 mirrors column 0 about x = 2.74.
set width 5.48
source [file join [pwd] layout common.tcl]
addpath $root/build/layout

# Abutment box and labels of a drawn block, read from its .mag file
proc block_text {name} {
    global root
    set file [open $root/build/layout/$name.mag]
    set text [read $file]
    close $file
    return $text
}

# Magic saves a cell in 10 nm units, or in 5 nm units under "magscale 1 2" when its
# shapes need them, so the scale is read from each file.
proc block_units {text} {
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {
        return [expr {100.0 * $den / $num}]
    }
    return 100.0
}

proc block_height {name} {
    set text [block_text $name]
    if {![regexp {string FIXED_BBOX 0 0 \d+ (\d+)} $text -> top]} {
        error "$name has no abutment box"
    }
    return [expr {$top / [block_units $text]}]
}

proc label_y {name net} {
    set text [block_text $name]
    if {![regexp "rlabel metal3 \[-0-9\]+ (\[-0-9\]+) \[-0-9\]+ \[-0-9\]+ \[0-9\]+ $net\n" $text -> y]} {
        error "$name has no Metal3 label $net"
    }
    return [expr {$y / [block_units $text]}]
}

# Place a block with its lower-left corner at (x, y), mirrored left-right when asked
proc place {name instance x y mirrored} {
    box values $x $y $x $y
    if {$mirrored} {
        getcell $name h child 0 0 parent $x $y
    } else {
        getcell $name child 0 0 parent $x $y
    }
    identify $instance
}

open_cell cb_colslice
erase *

# STACK, BOTTOM UP
set dout_y 0
set write_y [expr {$dout_y + [block_height cb_dout]}]
set mux_y [expr {$write_y + [block_height cb_write]}]
set cell_y [expr {$mux_y + [block_height cb_colmux]}]
set pre_y [expr {$cell_y + [block_height cb_bitcell]}]
set height [expr {$pre_y + [block_height cb_precharge]}]

place cb_dout xout 0 $dout_y 0
place cb_write xwr 0 $write_y 0
place cb_colmux xmux 0 $mux_y 0
place cb_bitcell xcell0 0 $cell_y 0
place cb_bitcell xcell1 $width $cell_y 1
place cb_precharge xpre0 0 $pre_y 0
place cb_precharge xpre1 $width $pre_y 1

# D THROUGH THE OUTPUT BUFFER
rect metal2 2.34 $dout_y 2.54 $write_y

# METAL4 STRAPS
# Supplies run the full height; each block lands on them through its own via stacks.
foreach {x net} {0.82 VSS 4.66 VSS 1.92 VDD 3.56 VDD} {
    rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}

# WLE reaches the precharge line from the write block's line on a single strap on the
# centre line, which keeps DL and DLB symmetric under it. Its vias belong to the slice,
# because one on the precharge blocks' shared edge would straddle two mirrored cells.
set wle_write [expr {$write_y + [label_y cb_write WLE]}]
set wle_pre [expr {$pre_y + [label_y cb_precharge WLE]}]
rect metal4 2.64 [expr {$wle_write - 0.15}] 2.84 [expr {$wle_pre + 0.15}]
foreach y [list $wle_write $wle_pre] {
    rect via3 2.64 [expr {$y - 0.10}] 2.84 [expr {$y + 0.10}]
}

# FAST reaches the precharge line from the write block's line. It takes one strap over
# each column, so that DL and DLB, which run under them through the mux and the
# write block, see the same wire above them.
set fast_write [expr {$write_y + [label_y cb_write FAST]}]
set fast_pre [expr {$pre_y + [label_y cb_precharge FAST]}]
foreach x {1.37 4.11} {
    rect metal4 [expr {$x - 0.10}] [expr {$fast_write - 0.10}] [expr {$x + 0.10}] [expr {$fast_pre + 0.10}]
}

# PORTS
# Each label sits on a small piece of metal of the top cell over the block's own wire.
set ports [list \
    BL0 metal2 0.27 [expr {$height - 0.10}] \
    BLB0 metal2 2.47 [expr {$height - 0.10}] \
    BL1 metal2 5.21 [expr {$height - 0.10}] \
    BLB1 metal2 3.01 [expr {$height - 0.10}] \
    WLF metal3 0.40 [expr {$cell_y + 0.44}] \
    PRE metal3 0.40 [expr {$pre_y + [label_y cb_precharge PRE]}] \
    FAST metal3 0.40 $fast_pre \
    A0 metal3 0.40 [expr {$mux_y + [label_y cb_colmux A0]}] \
    D metal2 2.44 0.10 \
    WE metal3 0.40 [expr {$write_y + [label_y cb_write WE]}] \
    WLE metal3 0.40 [expr {$write_y + [label_y cb_write WLE]}] \
    Q metal2 3.04 0.10 \
    VDD metal4 1.92 [expr {$height / 2}] \
    VSS metal4 0.82 [expr {$height / 2}]]
set index 0
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    box values $x $y $x $y
    label $name center $layer
    port make [incr index]
}

puts [format "slice size: %.2f x %.2f um" $width $height]
close_cell cb_colslice $width $height
quit -noprompt
