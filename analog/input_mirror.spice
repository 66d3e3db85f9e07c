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

* gate drive: follower on we, its copy of I_S and the bridge
.subckt input_mirror_drive we gate copy vdd
XMcopy1 copy_node gate vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; I_S/4 copy
XMcopy2 gate gate copy_node vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Drive the mirror gate from a follower on we, not from we itself. The gate tunnelling current of
* the two stacks (about 1 % of I_S at 10 nA) then flows through the follower and never reaches we.
* The follower's well is tied to we, not to its source, so its threshold falls as its V_SG grows
* with current and we sits higher at 100 nA. At I_S = 0 the well sits above the source and cuts the
* off current that the copy must supply and that the mirror multiplies into out.
XMshift copy we gate we sg13_lv_pmos w=0.2u l=2u ad=0.068p as=0.068p pd=1.08u ps=1.08u  ; narrow: its gate-drain tunnelling is taken from I_S

* Bridge the follower with 7 pF. Its ratio to the mirror gates cancels the pole of the gate node,
* and with the hold capacitor it keeps the input loop's phase margin above 55 degrees when the cell's
* lagging potentiostat loads we.
Xbridge1 we gate cap_cmim w=25.77u l=25.765u
Xbridge2 we gate cap_cmim w=25.77u l=25.765u
Xbridge3 we gate cap_cmim w=25.77u l=25.765u
Xbridge4 we gate cap_cmim w=25.77u l=25.765u
Xbridge5 we gate cap_cmim w=25.77u l=25.765u
Xbridge6 we gate cap_cmim w=25.77u l=25.765u
Xbridge7 we gate cap_cmim w=25.77u l=25.765u
.ends input_mirror_drive

* mirror pair, cascodes and their bias
.subckt input_mirror_core we gate copy out vdd vss
Xinput input_drain gate vdd vdd input_mirror_unit
Xoutput output_drain gate vdd vdd input_mirror_unit

* cascodes in their own wells
XMcascode_in we cascode input_drain input_drain sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small gate-drain tunnelling into out
XMcascode_out out cascode output_drain output_drain sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cascode bias on the copy
XMsink_diode copy copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsink cascode copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbias1 bias_node1 cascode vdd vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u  ; W/L 1/86, stack and cascode saturated at 0.75 V, slow
XMbias2 bias_node2 cascode bias_node1 vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u
XMbias3 cascode cascode bias_node2 vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u

* hold capacitor, 3 pF from we to vdd so that we moves with the supply
Xhold1 we vdd cap_cmim w=25.77u l=25.765u
Xhold2 we vdd cap_cmim w=25.77u l=25.765u
Xhold3 we vdd cap_cmim w=25.77u l=25.765u

* wire loads
Cw_we we vss 20f  ; pad route to the cell
Cw_out out vss 10f
Cw_gate gate vss 50f  ; route between the stacks and the bridge's bottom plates
.ends input_mirror_core

.subckt input_mirror we out vdd vss
Xdrive we gate copy vdd input_mirror_drive
Xcore we gate copy out vdd vss input_mirror_core
.ends input_mirror
