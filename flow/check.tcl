# ══════════════════════════════════════════════════════════════════════════
# check.tcl
# Routed timing and routing checks at one library corner
# ══════════════════════════════════════════════════════════════════════════
foreach name {ODB LIBERTY SDC SPEF} {
  if {![info exists ::env(CHECK_$name)] || ![file exists $::env(CHECK_$name)]} {
    error "CHECK_$name is unset or missing"
  }
}

read_db      $::env(CHECK_ODB)
read_liberty $::env(CHECK_LIBERTY)
read_sdc     $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(CHECK_SPEF)

# Set here as well, so that the judgement holds whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ─── Timing ────────────────────────────────────────────────────────────────
report_checks -path_delay max -group_path_count 3 -format full_clock
report_checks -path_delay min -group_path_count 3 -format full_clock
report_checks -to [get_ports pulse_out] -path_delay min_max -format full_clock
check_setup -verbose

foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained $name path, worst slack $slack"
  }
  puts [format "check %s_ns = %.4f" $name $slack]
}

# ─── Routing ───────────────────────────────────────────────────────────────
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
  error "check_antennas returned '$antenna'"
}
puts "check antenna = $antenna"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
if {$unrouted == 0 && ![design_is_routed]} {
  error "design_is_routed disagrees with the wire count"
}
puts "check unrouted = $unrouted"
