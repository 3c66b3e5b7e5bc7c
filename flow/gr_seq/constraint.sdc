# ----------------------------------------------------------------------
# constraint.sdc  Timing constraints of the challenge logic
# ----------------------------------------------------------------------
current_design gr_seq

# clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ports
set inputs  [get_ports {resp rst_n}]
set outputs [all_outputs]

# Outputs drive a kit buffer each on the way to gr_top (about 2 fF) and
# a route to the core, held at 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# RESP settles within 15 ns of the launching edge (race, arbiter and
# level shifter), and falls no sooner than 1 ns after the capture edge,
# when LAUNCH has fallen and the paths reset.
set_input_delay  -max 15.0 -clock clk [get_ports resp]
set_input_delay  -min  1.0 -clock clk [get_ports resp]

# Reset assertion is asynchronous and its release passes the two-stage
# synchroniser, so rst_n keeps a setup bound and no hold check.
set_input_delay  -max 10.0 -clock clk [get_ports rst_n]
set_input_delay  -min  0.0 -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_output_delay -max 10.0 -clock clk $outputs
set_output_delay -min  0.0 -clock clk $outputs
