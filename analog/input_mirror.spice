* Input mirror

* mirror half, six 6u/10u in series
.subckt input_mirror_unit drain gate source well
XM1 node1 gate source well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2 node2 gate node1 well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM3 node3 gate node2 well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4 node4 gate node3 well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM5 node5 gate node4 well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6 drain gate node5 well sg13_lv_pmos w=6u l=10u ad=2.04p as=2.04p pd=12.68u ps=12.68u
.ends input_mirror_unit

.subckt input_mirror we out vdd vss
* mirror pair
Xinput input_drain gate vdd vdd input_mirror_unit
Xoutput output_drain gate vdd vdd input_mirror_unit

* cascodes in their own wells
XMcascode_in we cascode input_drain input_drain sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcascode_out out cascode output_drain output_drain sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Drive the mirror gate from a follower on we, not from we itself. The gate
* tunnelling current of the two stacks (about 1 % of I_S at 10 nA) then flows
* through the follower and never reaches we, and the level shift keeps the
* input cascode saturated at low current and fast corner.
XMcopy1 copy_node gate vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; I_S/4 copy
XMcopy2 gate gate copy_node vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMshift copy we gate gate sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small gate area on we

* cascode bias on the copy
XMsink_diode copy copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsink cascode copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbias1 bias_node1 cascode vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; W/L 1/60, about 5 U_T of drain margin
XMbias2 bias_node2 cascode bias_node1 vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbias3 cascode cascode bias_node2 vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_we we vss 20f  ; pad route to the cell
Cw_out out vss 10f
.ends input_mirror
