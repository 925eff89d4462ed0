# ------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the control logic
# ------------------------------------------------------------------------

current_design cowbird_control

# ---------------------------------------------------------------- clock
# 32.768 kHz crystal divided by 32 on the host, in ns
set period 976562.5

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---------------------------------------------------------------- inputs
# load and code_in come from host registers on the same clock
set host_inputs [get_ports {load code_in[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $period}] -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs

# rst_n is released through a synchroniser and restore_req is sampled by one
set_false_path -from [get_ports {rst_n restore_req}]

# ---------------------------------------------------------------- outputs
# Switch gates in the feedback network and the trim inputs of the bias, with
# their wiring to the analog block
set_load 0.05 [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ---------------------------------------------------------------- margins
set_timing_derate -early 0.95
set_timing_derate -late  1.05
