# Timing of the routed sequencer at one Liberty corner, run by flow/seq_flow.py

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# The SDC sets these derates too. They are set again so that the figures never rest on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Paths for the log
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -format end -group_path_count 40
report_checks -path_delay min -format end -group_path_count 40

# The violation counts crash in CheckFanouts unless the limits have been reported once in the
# session, so the report comes first.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
set unit 1e-9
puts "seq_sta corner $::env(SEQ_CORNER)"
puts [format "seq_sta setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] / $unit}]]
puts [format "seq_sta hold_slack_ns %.4f" [expr {[sta::worst_slack_cmd min] / $unit}]]
puts "seq_sta slew_violations [sta::max_slew_violation_count]"
puts "seq_sta fanout_violations [sta::max_fanout_violation_count]"
puts "seq_sta cap_violations [sta::max_capacitance_violation_count]"
