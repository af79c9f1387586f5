# rkz_lo timing constraints
current_design rkz_lo

# CLK: 400 kHz, 8 x f_LO
create_clock -name clk -period 2500.0 [get_ports CLK]
set_input_transition 1.0 [get_ports CLK]

# 5 % derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# RSTN is asynchronous to CLK: it clears at once and is released through two flops
set_input_transition 1.0 [get_ports RSTN]
set_input_delay 0.0 -clock clk [get_ports RSTN]
set_false_path -from [get_ports RSTN]

# outputs: each drives one LO driver's input on chip
set_load 0.02 [all_outputs]
set_output_delay 0.0 -clock clk [all_outputs]
