current_design duty_gen

# CLOCK
# 160 MHz, and half slots use both edges, so the negedge registers see
# half-period paths to and from the posedge ones.
create_clock -name clk -period 6.25 -waveform {0 3.125} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The code is static and the reset comes from the chip's own clock domain,
# so both get a fifth of a period of input delay.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] rst_n}]
set_input_delay 1.25 -clock clk [get_ports {code[*] rst_n}]
set_input_delay -min 0 -clock clk [get_ports {code[*] rst_n}]

# DUTY OUTPUT
# duty is no register's data. It drives buf_4 of the analog core, and each of
# its edges must reach the phase generator within the half slot that launched
# it. Output delays on both clock edges give every launch, posedge or negedge,
# half a period. The 0.5 ns kept outside is buf_4's delay into its 20 fF line
# at the slow corner (about 0.3 ns) with some margin.
# The load is buf_4's input (2.4 fF) and about 100 um of wire.
set_load 0.02 [get_ports duty]
set_output_delay 0.5 -clock clk [get_ports duty]
set_output_delay 0.5 -clock clk -clock_fall -add_delay [get_ports duty]
set_output_delay -min 0 -clock clk [get_ports duty]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports duty]
