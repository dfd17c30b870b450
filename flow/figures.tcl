set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set figures_file $reports/figures.txt
file delete -force $figures_file

# LOAD BOTH CORNERS

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK

proc slack_ns { min_max corner } {
  set slack [worst_slack -$min_max -corner $corner]
  # An unconstrained design reports an infinite slack, which must not pass.
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    error "no $min_max slack at corner $corner: $slack"
  }
  return [format %.4f $slack]
}

set lines {}
foreach corner {slow fast} {
  lappend lines "setup_slack_${corner}_ns = [slack_ns max $corner]"
  lappend lines "hold_slack_${corner}_ns = [slack_ns min $corner]"
  report_checks -path_delay min_max -scenes $corner -format full_clock \
    > $reports/figures_$corner.rpt
}

# ROUTING

set block [ord::get_db_block]
set drc_file $reports/figures_drc.rpt
file delete -force $drc_file
drt::check_drc -output_file $drc_file
if { ![file exists $drc_file] } {
  error "check_drc wrote no report"
}
set stream [open $drc_file]
set drc_count [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

# A signal net with two or more pins and no wire counts as unrouted.
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
lappend lines "violations = [expr {$drc_count + $unrouted}]"

# CELLS

set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
if { $cells == 0 } {
  error "no standard cells in the final design"
}
lappend lines "routed_area_um2 = [format %.2f $area]"
lappend lines "cell_count = $cells"

set stream [open $figures_file.part w]
puts $stream [join $lines \n]
close $stream
file rename -force $figures_file.part $figures_file
