* Clock, inputs, cell, IP and output loads of the whole-circuit benches

* clock with 10 ns edges through 1 kOhm, first rising edge half a period in
* Split each edge into ten 1 ns segments. Every segment end is a breakpoint, which keeps the time
* step small while the kit flip-flops switch; one linear edge let Newton diverge in some runs.
Vclk clk_src 0 pwl(0 0 {0.5/fclk} 0 {0.5/fclk + 1n} {0.1*vdd} {0.5/fclk + 2n} {0.2*vdd} {0.5/fclk + 3n} {0.3*vdd} {0.5/fclk + 4n} {0.4*vdd} {0.5/fclk + 5n} {0.5*vdd} {0.5/fclk + 6n} {0.6*vdd} {0.5/fclk + 7n} {0.7*vdd} {0.5/fclk + 8n} {0.8*vdd} {0.5/fclk + 9n} {0.9*vdd} {0.5/fclk + 10n} {1.0*vdd}
+ {1/fclk} {vdd} {1/fclk + 1n} {0.9*vdd} {1/fclk + 2n} {0.8*vdd} {1/fclk + 3n} {0.7*vdd} {1/fclk + 4n} {0.6*vdd} {1/fclk + 5n} {0.5*vdd} {1/fclk + 6n} {0.4*vdd} {1/fclk + 7n} {0.3*vdd} {1/fclk + 8n} {0.2*vdd} {1/fclk + 9n} {0.1*vdd} {1/fclk + 10n} {0.0*vdd}
+ {1.5/fclk} 0) r={0.5/fclk}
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
