# Elvos combiner constraints

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port delays from the registers' mean clock arrival
# In the modulator the combiner is clocked by phase 2 (p2), and the comparators
# decide at the start of phase 1, about half a period after that edge. The
# window below (150 to 250 ns) holds that with a wide margin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 250 [get_ports {y1 y2}]
set_input_delay {*}$outside -min 150 [get_ports {y1 y2}]
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# RST is asynchronous to the clock and reaches only the two synchroniser flops,
# which resynchronise its release, so its route gets a bound of its own and no
# hold or removal check.
set_input_delay {*}$outside 0 [get_ports rst]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
