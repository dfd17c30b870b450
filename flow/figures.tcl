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

# PRE TO WLE SKEW

# The pin check catches a port that get_ports did not find, since an empty
# -to list times every endpoint instead.
proc arrival_ns { min_max corner edge port } {
  set ends [find_timing_paths -path_delay $min_max -scenes $corner \
    -${edge}_to [get_ports $port]]
  if { [llength $ends] != 1 } {
    error "no $min_max path to $port $edge at corner $corner"
  }
  set point [lindex [get_property [lindex $ends 0] points] end]
  set arrival [get_property $point arrival]
  if { [get_full_name [get_property $point pin]] ne $port
       || ![string is double -strict $arrival] || abs($arrival) > 1e3 } {
    error "no $min_max arrival at $port $edge at corner $corner: $arrival"
  }
  return $arrival
}

set skew_rows [list [format "%-6s %10s %10s %10s %10s %10s" corner \
  pre_late pre_early wle_late wle_early skew]]
set skew_worst ""
foreach corner {slow fast} {
  set pre_late [arrival_ns max $corner fall pre]
  set pre_early [arrival_ns min $corner fall pre]
  set wle_late [arrival_ns max $corner rise wle]
  set wle_early [arrival_ns min $corner rise wle]
  set skew [expr {max($pre_late - $wle_early, $wle_late - $pre_early)}]
  if { $skew_worst eq "" || $skew > $skew_worst } {
    set skew_worst $skew
  }
  lappend skew_rows [format "%-6s %10.4f %10.4f %10.4f %10.4f %10.4f" $corner \
    $pre_late $pre_early $wle_late $wle_early $skew]
}
set stream [open $reports/figures_skew.rpt w]
puts $stream "PRE falling and WLE rising at the output ports, ns"
puts $stream [join $skew_rows \n]
close $stream
lappend lines "pre_wle_skew_ns = [format %.4f $skew_worst]"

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
