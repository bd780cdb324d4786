# The routed trim logic's figures from the stock flow's final database. WHAT = slack: the slack at one Liberty corner
# (CORNER slow or fast, its LIB alone), with the committed SDC (its 5 % derates), propagated clocks and the parasitics
# that the flow extracted from the routing (OpenRCX); WHAT = route: the detailed router's violations kept in the
# database; WHAT = power: the power at 56 MHz with the data at rest, at the typical corner (LIB). RESULTS is the flow's results folder. Anything that can't be read exits non-zero.
set results $::env(RESULTS)
read_db $results/6_final.odb

if { $::env(WHAT) == "route" } {
  set drc [[ord::get_db_block] findMarkerCategory "DRC"]
  if { $drc == "NULL" } {
    puts "flow: the final database holds no detailed-routing record"
    exit 1
  }
  puts "route_violations = [$drc getMarkerCount]"
  exit 0
}

set corner $::env(CORNER)
read_liberty $::env(LIB)
if { $::env(WHAT) == "power" } {
  # the logic clocked at 56 MHz with its data at rest (the typical Liberty corner, the routed parasitics): the power of
  # the clock tree and the flops' clock pins, which the logic draws whenever its clock runs; in normal mode its pins
  # pass the column timing through gates, so the clock may stop there
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
  set_power_activity -input -activity 0.0
  sta::redirect_string_begin
  report_power
  set report [sta::redirect_string_end]
  puts $report
  if { ![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total] } {
    puts "flow: no power report"
    exit 1
  }
  puts "logic_power_uw = [format %.1f [expr {$total * 1e6}]]"
  exit 0
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
read_spef $results/6_final.spef

# every driver that drives a load has its net annotated (a SPEF whose names do not match would leave the nets bare and
# the slack optimistic); every endpoint constrained
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found ([0-9]+) unannotated drivers} $annotation -> unannotated] } {
  puts "flow: no parasitic annotation report"
  exit 1
}
set bare 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { ![regexp {^[^ ]+/[^ ]+$} $pin] } { continue }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if { $net == "" } { continue }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if { [llength $loads] > 0 } {
    puts "flow: $pin drives [llength $loads] loads through a net with no parasitics"
    incr bare
  }
}
if { $bare > 0 } {
  puts "flow: $bare driven nets have no parasitics"
  exit 1
}
if { ![check_setup -verbose] } {
  puts "flow: the constraints leave paths unchecked"
  exit 1
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  puts "flow: no timed path"
  exit 1
}
puts "setup_slack_${corner}_ns = [format %.3f $setup]"
puts "hold_slack_${corner}_ns = [format %.3f $hold]"
