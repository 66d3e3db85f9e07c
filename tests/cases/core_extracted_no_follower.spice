* core, extracted-style netlist without the follower
.subckt core we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd vss
X0 xmirror_xcore_xinput_node1 xmirror_gate vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=10u pre_layout=0
X1 we xmirror_gate cap_cmim l=25.765u w=25.77u
X2 xmirror_xcore_input_drain xmirror_xcore_cascode we xmirror_xcore_input_drain sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X3 we vdd cap_cmim l=25.765u w=25.77u
X4 xmirror_gate we cap_cmim l=25.765u w=25.77u
X5 we xmirror_gate cap_cmim l=25.765u w=25.77u
X7 we xmirror_gate cap_cmim l=25.765u w=25.77u
X8 we vdd cap_cmim l=25.765u w=25.77u
X9 we xmirror_gate cap_cmim
+ l=25.765u w=25.77u
X10 integ vss cap_cmim l=25.765u w=25.77u
X11 we xmirror_gate cap_cmim l=25.765u w=25.77u
X12 xmirror_copy xmirror_copy vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X13 we vdd cap_cmim l=25.765u w=25.77u
X14 we xmirror_gate cap_cmim l=25.765u w=25.77u
X15 integ steer_a xdischarge_com_a vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 vss we 2.24465e-14
Cw1 we xmirror_gate 2.06799e-14
Cw2 vdd xmirror_gate 1.5442e-13
.ends core

.subckt comparator inp inn out vbn en_hi vdd vss
X0 out inp vss vss sg13_lv_nmos w=1u l=1u
.ends comparator
