* imara-pulse top

.subckt imara_pulse we iref vref vdump clk range_hi rst_n pulse dis rng rst_q_n vdd vss

* analog loop
Xmirror we integ vdd vss input_mirror
Xcap integ vss integ_cap
Xbias iref vbn vcn vdd vss bias_distributor
Xdischarge integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd vss discharge_mirror
Xcomparator integ vref decision vbn en_hi vdd vss comparator

* clock buffer
Xclock clk_int clk vdd vss sg13g2_buf_2

* reset release on clk, for the loop and the counter
Xtie one vdd vss sg13g2_tiehi
Xreset rst_q rst_q_b clk_int one rst_n vdd vss sg13g2_dfrbp_1

* range select on clk, so a packet in flight is never cut
Xrange range_q range_q_b clk_int range_hi rst_q vdd vss sg13g2_dfrbp_1
Xenable en_hi range_q vdd vss sg13g2_buf_1

* decision
Xdecide dis_q dis_q_b clk_int decision rst_q vdd vss sg13g2_dfrbp_1

* steering drivers
Xsteer_a steer_a dis_q vdd vss sg13g2_buf_1
Xsteer_a_b steer_a_b dis_q_b vdd vss sg13g2_buf_1
Xsteer_b steer_b dis_q range_q vdd vss sg13g2_and2_1
Xsteer_b_b steer_b_b dis_q range_q vdd vss sg13g2_nand2_1

* return-to-zero pulse, q and not clk
Xpulse pulse_int dis_q_b clk_int vdd vss sg13g2_nor2_1

* output buffers
Xout_pulse pulse pulse_int vdd vss sg13g2_buf_1
Xout_dis dis dis_q vdd vss sg13g2_buf_1
Xout_rng rng range_q vdd vss sg13g2_buf_1
Xout_rst rst_q_n rst_q vdd vss sg13g2_buf_1

* estimated wire loads
Cw_integ integ vss 15f
Cw_vbn vbn vss 10f
Cw_vcn vcn vss 5f
Cw_decision decision vss 5f
Cw_clk clk_int vss 10f
Cw_dis_q dis_q vss 5f
Cw_dis_q_b dis_q_b vss 5f
Cw_range_q range_q vss 5f
Cw_en_hi en_hi vss 10f
Cw_rst_q rst_q vss 5f
Cw_steer_a steer_a vss 5f
Cw_steer_a_b steer_a_b vss 5f
Cw_steer_b steer_b vss 5f
Cw_steer_b_b steer_b_b vss 5f
Cw_we we vss 5f
.ends imara_pulse
