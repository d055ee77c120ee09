current_design elmtx_ctl

# DAC CLOCK
set clk_period 31.25
create_clock -name dac_clock -period $clk_period [get_ports CK]

# PORTS
# Every input is taken as launched on CK and every output as captured on it, a fifth of the period
# each side. CMP changes only after LATCH rises and is read a cycle later, so it fits that budget.
# EN reaches only its synchroniser's clear, so its budget is no more than a recovery check.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock dac_clock [all_inputs -no_clocks]
set_output_delay $io_delay -clock dac_clock [all_outputs]
