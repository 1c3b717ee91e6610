# ----------------------------------------------------------------------------------------------
# erdon_cal.sdc: constraints of the calibration FSM in the flow and in its slack check
# ----------------------------------------------------------------------------------------------
# Times in ns. Edge k is a rising edge of clk, the macro clock's falling edge (rtl/erdon_cal.sv)

# FSM clock: the inverted 20 MHz macro clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads: the control's gates on the inputs, its gates and the bank's switches on
# the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# all0/all1: the control runs a request after the macro clock rises, half a period after the
# edge that raised it, and the detectors settle by 10 ns before the next edge.
set_input_delay -clock clk -max 40 [get_ports {all0 all1}]
set_input_delay -clock clk -min 20 [get_ports {all0 all1}]

# Requests and code are taken when the macro clock rises, half a period after the edge.
set_output_delay -clock clk -max 25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is an outside pin with no clock: its release reaches the state flops only through the
# two-flop synchroniser, so it keeps a bound on its path to every flop's reset pin and no
# removal check against clk.
set_max_delay -ignore_clock_latency 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
