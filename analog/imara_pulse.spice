* imara-pulse top

.subckt imara_pulse we iref vref vdump clk range_hi rst_n pulse dis rng rst_q_n vdd vss

* analog loop: the drawn core holds the input mirror, the discharge mirror with its reference
* unit and the integration capacitor
Xcore we integ vdump dis steer_a_b steer_b steer_b_b vbn vcn rng iref vdd vss core
Xbias iref vbn vcn vdd vss bias_distributor
Xcomparator integ vref decision vbn rng vdd vss comparator

* clock buffer
Xclock clk_int clk vdd vss sg13g2_buf_2

* reset release on clk, for the loop and the counter
Xtie one vdd vss sg13g2_tiehi
Xreset rst_q_n clk_int one rst_n vdd vss sg13g2_dfrbpq_1

* range select on clk, so a packet in flight is never cut
Xrange rng clk_int range_hi rst_q_n vdd vss sg13g2_dfrbpq_1

* Drive pair A, the range enable and the outputs straight from the flip-flops. Every buffer
* stage adds transistors that switch after each clock edge, and the cells' output inverters
* already drive a flip-flop input and 20 fF.
Xdecide dis steer_a_b clk_int decision rst_q_n vdd vss sg13g2_dfrbp_1

* Pair B follows the range enable by one clock: rng_b is rng delayed by one clock, so the nine
* high-range stacks switch on one low-range clock (20 us) before pair B first steers them into
* integ, and their push on vbn has settled by the first high-range packet. Going back to the low
* range, rng turns pair B off at once.
Xrange_b rng_b clk_int rng rst_q_n vdd vss sg13g2_dfrbpq_1
Xsteer_b_b steer_b_b dis rng rng_b vdd vss sg13g2_nand3_1
Xsteer_b steer_b steer_b_b vdd vss sg13g2_inv_1

* return-to-zero pulse, q and not clk
Xpulse pulse steer_a_b clk_int vdd vss sg13g2_nor2_1

* estimated wire loads
Cw_integ integ vss 15f
Cw_vbn vbn vss 15f
Cw_vcn vcn vss 5f
Cw_decision decision vss 5f
Cw_clk clk_int vss 10f
Cw_dis dis vss 10f
Cw_rng rng vss 15f
Cw_rng_b rng_b vss 5f
Cw_rst_q_n rst_q_n vss 5f
Cw_steer_a_b steer_a_b vss 10f
Cw_steer_b steer_b vss 5f
Cw_steer_b_b steer_b_b vss 5f
Cw_we we vss 5f
.ends imara_pulse
