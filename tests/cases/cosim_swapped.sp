* counter with clk and rst_q_n swapped in its input vector

Acounter_in [clk_pin rst_q_n dis rng] [counter_clk counter_rst_q_n counter_dis counter_rng] to_counter
.model to_counter adc_bridge in_low=0.6 in_high=0.6
Ak4 counter_k4 tie_low
Ak3 counter_k3 tie_high
Ak2 counter_k2 tie_low
Ak1 counter_k1 tie_low
Ak0 counter_k0 tie_low
.model tie_high d_pullup
.model tie_low d_pulldown
Acounter [counter_rst_q_n counter_clk counter_dis counter_rng counter_k4 counter_k3 counter_k2 counter_k1 counter_k0]
+ [counter_code_rng counter_valid counter_overload counter_code16 counter_code15 counter_code14 counter_code13
+ counter_code12 counter_code11 counter_code10 counter_code9 counter_code8 counter_code7 counter_code6 counter_code5
+ counter_code4 counter_code3 counter_code2 counter_code1 counter_code0] gated_counter
.model gated_counter d_cosim simulation="../build/counter/gated_counter.so"
.end
