* Clock, inputs, cell, IP and output loads of the whole-circuit benches

* clock with 10 ns edges through 1 kOhm, first rising edge half a period in
* Build each edge from ten 1 ns steps of vdd/10, one pulse source a step in series. Every step's
* corners are breakpoints, which keep the time step small while the kit flip-flops switch; a
* single linear edge let Newton diverge in some runs, and a repeated PWL source gave double edges.
Vclk0 clk_src clk_step1 pulse(0 {vdd/10} {0.5/fclk + 0n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk1 clk_step1 clk_step2 pulse(0 {vdd/10} {0.5/fclk + 1n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk2 clk_step2 clk_step3 pulse(0 {vdd/10} {0.5/fclk + 2n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk3 clk_step3 clk_step4 pulse(0 {vdd/10} {0.5/fclk + 3n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk4 clk_step4 clk_step5 pulse(0 {vdd/10} {0.5/fclk + 4n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk5 clk_step5 clk_step6 pulse(0 {vdd/10} {0.5/fclk + 5n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk6 clk_step6 clk_step7 pulse(0 {vdd/10} {0.5/fclk + 6n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk7 clk_step7 clk_step8 pulse(0 {vdd/10} {0.5/fclk + 7n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk8 clk_step8 clk_step9 pulse(0 {vdd/10} {0.5/fclk + 8n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclk9 clk_step9 0 pulse(0 {vdd/10} {0.5/fclk + 9n} 1n 1n {0.5/fclk - 1n} {1/fclk})
Rclk clk_src clk_pin 1k

* digital inputs through 10 kOhm, rst_n released before the first clock edge
Vrst rst_src 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst rst_src rst_pin 10k
Vrange range_src 0 {range_select * vdd}
Rrange range_src range_pin 10k

* sensor
Xcell we_pin three_electrode_cell is={is_sensor}

* the IP
Xdut we_pin iref_pin vref_pin vdump_pin clk_pin range_pin rst_pin pulse dis rng rst_q_n vdd_pin 0 imara_pulse

* output loads: a flip-flop input and 20 fF each
Xload_pulse pulse vdd_bench 0 flop_input
Xload_dis dis vdd_bench 0 flop_input
Xload_rng rng vdd_bench 0 flop_input
Xload_rst rst_q_n vdd_bench 0 flop_input
Cload_pulse pulse 0 20f
Cload_dis dis 0 20f
Cload_rng rng 0 20f
Cload_rst rst_q_n 0 20f
