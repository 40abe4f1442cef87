set results $::env(RESULTS_DIR)

# one corner a session, so that no clock latency mixes slow and fast
read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(PROJECT_ROOT)/flow/cahrex_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# strobe gate
# OpenSTA infers no clock-gating check on the kit's and2, so the gate that drives STROBE is found by its
# nets and given data checks instead. run_q must settle before clk rises and hold until clk has fallen.
# Data checks are zero-cycle, so the multicycle settings move the setup check to the next rising edge
# and the hold check to the falling edge that launches run_q.
set strobe_driver [get_pins -of_objects [get_nets strobe] -filter "direction==output"]
if {[llength $strobe_driver] != 1} { error "strobe has [llength $strobe_driver] drivers" }
set strobe_gate [get_cells -of_objects $strobe_driver]
if {![string match sg13g2_and2_* [get_property $strobe_gate ref_name]]} {
  error "strobe is driven by [get_property $strobe_gate ref_name], not an and2"
}
set gate_clock ""
set gate_enable ""
foreach pin [get_pins -of_objects $strobe_gate -filter "direction==input"] {
  switch [get_full_name [get_nets -of_objects $pin]] {
    clk { set gate_clock $pin }
    run_q { set gate_enable $pin }
  }
}
if {$gate_clock eq "" || $gate_enable eq ""} { error "the strobe gate's inputs are not clk and run_q" }
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
foreach {kind check} {max setup min hold} {
  set ends [find_timing_paths -to $gate_enable -path_delay $kind]
  if {[llength $ends] != 1} { error "no $check check on the strobe gate" }
  puts [format "strobe gate %s slack %.3f" $check [expr {1e9 * [[lindex $ends 0] slack]}]]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

if {$::env(STA_ACTIVITY) ne ""} {
  read_vcd -scope $::env(STA_SCOPE) $::env(STA_ACTIVITY)
  report_power -digits 4
}

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -to $gate_enable -format full_clock_expanded
report_checks -path_delay min -to $gate_enable -format full_clock_expanded
