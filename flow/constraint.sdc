current_design txctl

# DAC CLOCK
set clk_period 31.25
create_clock -name dac_clock -period $clk_period [get_ports CK]

# PORTS
# GAIN, LOAD and RESET_N are taken as launched on CK. MW, RL and DT only set static analog
# switches. Each side gets a fifth of the period.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock dac_clock [all_inputs -no_clocks]
set_output_delay $io_delay -clock dac_clock [all_outputs]
