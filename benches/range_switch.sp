* imara-pulse whole circuit with the gated counter, range switched from low to high, 10 nA, typical

.include lib/kit_typ.spice
.include lib/cells.spice
.include ../analog/imara_pulse.spice
.include lib/cell.spice
.include lib/flop_input.spice
.include lib/sources.spice

.param is_sensor=10n fclk_low=50k fclk_high=500k iref_value=40n switch_clock=288 high_clocks=514
+ release={0.25/fclk_low} change={(switch_clock + 1.5)/fclk_low} stop={change + high_clocks/fclk_high}
.ic v(xdut.integ)=0.5

* The clock runs at 50 kHz up to rising edge switch_clock + 1, which takes range_hi, stays at
* 50 kHz for one more period, then runs at 500 kHz from the time change. Each 1 ns step of the
* edges, as in the other whole-circuit benches, is the sum of a low-rate pulse source that stops
* after switch_clock + 1 pulses and a high-rate one that starts at change.
Vclk_low0 clk_src clk_step1 pulse(0 {vdd/10} {0.5/fclk_low + 0n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high0 clk_step1 clk_step2 pulse(0 {vdd/10} {change + 0n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low1 clk_step2 clk_step3 pulse(0 {vdd/10} {0.5/fclk_low + 1n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high1 clk_step3 clk_step4 pulse(0 {vdd/10} {change + 1n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low2 clk_step4 clk_step5 pulse(0 {vdd/10} {0.5/fclk_low + 2n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high2 clk_step5 clk_step6 pulse(0 {vdd/10} {change + 2n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low3 clk_step6 clk_step7 pulse(0 {vdd/10} {0.5/fclk_low + 3n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high3 clk_step7 clk_step8 pulse(0 {vdd/10} {change + 3n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low4 clk_step8 clk_step9 pulse(0 {vdd/10} {0.5/fclk_low + 4n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high4 clk_step9 clk_step10 pulse(0 {vdd/10} {change + 4n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low5 clk_step10 clk_step11 pulse(0 {vdd/10} {0.5/fclk_low + 5n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high5 clk_step11 clk_step12 pulse(0 {vdd/10} {change + 5n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low6 clk_step12 clk_step13 pulse(0 {vdd/10} {0.5/fclk_low + 6n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high6 clk_step13 clk_step14 pulse(0 {vdd/10} {change + 6n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low7 clk_step14 clk_step15 pulse(0 {vdd/10} {0.5/fclk_low + 7n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high7 clk_step15 clk_step16 pulse(0 {vdd/10} {change + 7n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low8 clk_step16 clk_step17 pulse(0 {vdd/10} {0.5/fclk_low + 8n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high8 clk_step17 clk_step18 pulse(0 {vdd/10} {change + 8n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Vclk_low9 clk_step18 clk_step19 pulse(0 {vdd/10} {0.5/fclk_low + 9n} 1n 1n {0.5/fclk_low - 1n} {1/fclk_low} {switch_clock + 1})
Vclk_high9 clk_step19 0 pulse(0 {vdd/10} {change + 9n} 1n 1n {0.5/fclk_high - 1n} {1/fclk_high})
Rclk clk_src clk_pin 1k

* digital inputs through 10 kOhm, range_hi raised half a period before the edge that takes it
Vrst rst_src 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst rst_src rst_pin 10k
Vrange range_src 0 pwl(0 0 {switch_clock/fclk_low} 0 {switch_clock/fclk_low + 10n} {vdd})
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

* counter inputs, taken from the clk pin as the counter's own clock input would see it
Acounter_in [clk_pin rst_q_n dis rng] [counter_clk counter_rst_q_n counter_dis counter_rng] to_counter
.model to_counter adc_bridge in_low={vdd/2} in_high={vdd/2}

* gate of 2^8 clocks
Ak4 counter_k4 tie_low
Ak3 counter_k3 tie_high
Ak2 counter_k2 tie_low
Ak1 counter_k1 tie_low
Ak0 counter_k0 tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* The vectors follow the port order of the library that vlnggen builds (inputs.h and outputs.h
* beside it), not that of the RTL. The runner refuses a deck that differs from it.
Acounter [counter_clk counter_rst_q_n counter_dis counter_rng counter_k4 counter_k3 counter_k2 counter_k1 counter_k0]
+ [counter_code_rng counter_valid counter_overload counter_code16 counter_code15 counter_code14 counter_code13
+ counter_code12 counter_code11 counter_code10 counter_code9 counter_code8 counter_code7 counter_code6 counter_code5
+ counter_code4 counter_code3 counter_code2 counter_code1 counter_code0] gated_counter
.model gated_counter d_cosim simulation="../build/counter/gated_counter.so"

* counter outputs as 0 and 1 V, the code summed into one vector to keep the wave file small
Acounter_out [counter_code_rng counter_valid counter_overload counter_code16 counter_code15 counter_code14
+ counter_code13 counter_code12 counter_code11 counter_code10 counter_code9 counter_code8 counter_code7 counter_code6
+ counter_code5 counter_code4 counter_code3 counter_code2 counter_code1 counter_code0]
+ [code_rng valid overload code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0] from_counter
.model from_counter dac_bridge out_low=0 out_high=1
Bcode code 0 v=v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)
+ + 128*v(code7) + 256*v(code8) + 512*v(code9) + 1024*v(code10) + 2048*v(code11) + 4096*v(code12)
+ + 8192*v(code13) + 16384*v(code14) + 32768*v(code15) + 65536*v(code16)

.options reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1
* One .tran has one largest step, so it is T/80 of the 500 kHz clock from the start.
.tran 100n {stop} 0 {0.0125/fclk_high}
.save v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
+ v(rst_pin) v(rst_q_n) v(rng) v(valid) v(code) v(code_rng) v(overload)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata wave_10n.txt v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
+ v(rst_pin) v(rst_q_n) v(rng) v(valid) v(code) v(code_rng) v(overload)
.endc
.end
