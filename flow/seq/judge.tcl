# ------------------------------------------------------------------------------
# judge.tcl   routed sequencer timed at one corner
# ------------------------------------------------------------------------------

proc figure {name value} {
  puts $::figures "$name = $value"
}

set ::figures [open $::env(SEQ_FIGURES) w]

# ------------------------------------------------------------------------------
# Design, parasitics and constraints
# ------------------------------------------------------------------------------

read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# A port load set after the SPEF reaches the reduced nets only once the SPEF
# is read again.
read_spef $::env(SEQ_SPEF)

# ------------------------------------------------------------------------------
# Completeness
# ------------------------------------------------------------------------------

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {unannotated drivers\.\n(.*?)Found (\d+) partially} $annotation -> listed partial]} {
  error "no parasitic annotation report"
}
if {$partial > 0} {
  error "$partial drivers are only partly annotated"
}

# The tree builder's dummy loads drive no net, so they need no parasitics.
foreach name $listed {
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net]] > 1} {
    error "$name drives a net that has no parasitics"
  }
}

sta::redirect_string_begin
check_setup -verbose
set unchecked [string trim [sta::redirect_string_end]]
if {$unchecked ne ""} {
  error "the constraints leave paths unchecked:\n$unchecked"
}

# ------------------------------------------------------------------------------
# Slack and electrical limits
# ------------------------------------------------------------------------------

report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {side name} {max setup_slack_ns min hold_slack_ns} {
  set slack [worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  figure $name [format %.3f $slack]
}
figure slew_violations        [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations      [sta::max_fanout_violation_count]

# ------------------------------------------------------------------------------
# Placement and routing
# ------------------------------------------------------------------------------

set block [ord::get_db_block]

set unplaced 0
foreach instance [$block getInsts] {
  if {![$instance isPlaced]} {
    incr unplaced
  }
}
figure unplaced_instances $unplaced

# a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
figure unrouted_nets $unrouted

figure antenna_violations [check_antennas]

close $::figures
