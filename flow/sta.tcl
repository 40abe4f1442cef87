set results $::env(RESULTS_DIR)

# one corner a session, so that no clock latency mixes slow and fast
read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(PROJECT_ROOT)/flow/cahrex_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

if {$::env(STA_ACTIVITY) ne ""} {
  read_vcd -scope $::env(STA_SCOPE) $::env(STA_ACTIVITY)
  report_power -digits 4
}

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
