read_liberty $env(LOGIC_LIB)
read_verilog $env(LOGIC_RESULTS)/6_final.v
link_design elmtx_ctl
read_sdc $env(LOGIC_RESULTS)/6_final.sdc
read_spef $env(LOGIC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner_setup_slack_ns = [sta::worst_slack -max]"
puts "corner_hold_slack_ns = [sta::worst_slack -min]"
exit
