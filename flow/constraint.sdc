current_design agc_ctrl

set period 10000

# clock
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# inputs change just after the rising edge and settle within 100 ns, 1 us is kept as margin
set_input_delay -max 1000 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

# the decoder registers k on the rising edge and needs it 20 ns ahead
set_output_delay -max 20 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
