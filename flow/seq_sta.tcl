# DESIGN: one Liberty view, routed database, the flow's extracted parasitics, the committed SDC
foreach var {VIEW LIB ODB SPEF SDC} {
  if {![info exists ::env($var)] || ($var ne "VIEW" && ![file exists $::env($var)])} {
    puts stderr "seq_sta: missing $var"
    exit 1
  }
}

read_liberty $::env(LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# time the clear arcs too: pd or rdy to en through the flop's clear
set sta_preset_clear_arcs_enabled 1

# every input delayed, every endpoint constrained, no loop cut
if {![check_setup -verbose]} {
  puts stderr "seq_sta: check_setup found unconstrained or looped timing"
  exit 1
}

# CHECKS: setup (recovery too) and hold
set period 20.0
foreach {kind flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  # no constrained path reads as an infinite slack
  if {$slack > $period} {
    puts stderr "seq_sta: no $kind path timed at $::env(VIEW) (slack $slack)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $kind $::env(VIEW) $slack]
}
report_checks -path_delay max -group_path_count 2 -format full
report_checks -path_delay min -group_path_count 2 -format full
