# Gated counter constraints

# Define the conversion clock, 500 kHz at most
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 3.0 [get_clocks clk]

# A hold check compares one edge with itself, so the clock's jitter cancels. The propagated tree and
# the derate cover skew and variation, which leaves a small margin for extraction.
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from the converter's clock buffer and flip-flops
set converter_outputs [get_ports {dis rng rst_q_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports dis]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q [get_ports {rng rst_q_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {k[*]}]

# The converter's kit flip-flops launch dis, rng and rst_q_n on the rising edge of clk, and every
# register here takes them on the falling edge, so these are half-period paths. The budget of 10 ns
# covers the flip-flops' clock-to-output delay at the slow corner with the converter's own wiring.
set_input_delay -clock clk -max 10.0 $converter_outputs
set_input_delay -clock clk -min 0.2 $converter_outputs

# k is quasi-static configuration from outside the converter and is taken only when a gate starts.
# It is referred to clk so that every input has a clock, then bounded by the half period without a
# hold check, because nothing launches it on an edge of clk.
set_input_delay -clock clk 0.0 [get_ports {k[*]}]
set_max_delay -ignore_clock_latency 1000 -from [get_ports {k[*]}]
set_false_path -hold -from [get_ports {k[*]}]

# A user register reads the outputs on the rising edge of clk or later, half a period after the
# falling edge that changes them
set counter_outputs [get_ports {code[*] code_rng valid overload}]
set_output_delay -clock clk -max 10.0 $counter_outputs
set_output_delay -clock clk -min 0.0 $counter_outputs
set_load 0.01 $counter_outputs

# Hold every net to the kit's fanout limit
set_max_fanout 8 [current_design]
