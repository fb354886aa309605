# Figures of the routed logic: router and kit DRC counts, antennas, and worst slack at the slow and fast corners
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

proc count_lines { path pattern } {
  if { ![file exists $path] } { error "$path is missing" }
  set stream [open $path]
  set count [regexp -all -line -- $pattern [read $stream]]
  close $stream
  return $count
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb

# routing
drt::check_drc -output_file $reports/final_drc.rpt
set route_violations [count_lines $reports/final_drc.rpt {^\s*violation type:}]
set antenna_violations [check_antennas]

# kit deck
# A deck that stopped early leaves rules out of its report, so a few from each part must be listed.
set kit_report $::env(KIT_DRC_REPORT)
set kit_violations [count_lines $kit_report {<item>}]
foreach rule {Act.a Cnt.c M1.b TM2.a NW.a LU.a Ant.a} {
  if { [count_lines $kit_report "<name>'?[string map {. \\.} $rule]'?</name>"] == 0 } {
    error "rule $rule is missing from $kit_report"
  }
}

# timing
# OpenRCX has one rule set for this platform, so both corners read the same extraction.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(LOGIC_ROOT)/flow/demod_logic.sdc
set_propagated_clock [all_clocks]

check_setup -verbose > $reports/check_setup.rpt
if { [file size $reports/check_setup.rpt] > 0 } {
  error "check_setup reports unconstrained or unclocked paths, see $reports/check_setup.rpt"
}

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "kit_drc_violations = $kit_violations"
puts "violations = [expr {$route_violations + $antenna_violations + $kit_violations}]"

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3 > $reports/setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3 > $reports/hold_$corner.rpt
  puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -min]]
}
