* imara-pulse whole circuit with the gated counter, low range, 2 nA, typical

.include lib/kit_typ.spice
.include lib/cells.spice
.include ../analog/imara_pulse.spice
.include lib/cell.spice
.include lib/flop_input.spice
.include lib/sources.spice
.include lib/surround.spice

.param is_sensor=2n range_select=0 fclk=50k iref_value=40n clocks=516 release={0.25/fclk}
.ic v(xdut.integ)=0.5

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
.tran 100n {clocks/fclk} 0 {0.0125/fclk}
.save v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
+ v(rst_pin) v(rst_q_n) v(rng) v(valid) v(code) v(code_rng) v(overload)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata wave_2n.txt v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
+ v(rst_pin) v(rst_q_n) v(rng) v(valid) v(code) v(code_rng) v(overload)
.endc
.end
