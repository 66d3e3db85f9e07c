* Input mirror with the working electrode held at vwe

* tail stack, nine 0.15u/10u
.subckt held_tail d g s vss
XM1 d g n1 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2 n1 g n2 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3 n2 g n3 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM4 n3 g n4 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5 n4 g n5 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6 n5 g n6 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7 n6 g n7 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM8 n7 g n8 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM9 n8 g s vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends held_tail

* load, two 16u/10u in series
.subckt held_load d g s
XM1 mid g s s sg13_lv_pmos w=16u l=10u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM2 d g mid s sg13_lv_pmos w=16u l=10u ad=5.44p as=5.44p pd=32.68u ps=32.68u
.ends held_load

* output, two 0.15u/10u in series
.subckt held_output d g s
XM1 mid g s s sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2 d g mid s sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends held_output

* integrating amplifier
.subckt held_amplifier we vwe z bleed_gate bleed_source vbn vdd vss
Xtail tail vbn tail_mid vss held_tail  ; 3.75 nA: a stronger tail underdamps the loop at 0.5 nA, fast
Xtail2 tail_mid vbn vss vss held_tail
XMin_we left we tail vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small gate, its tunnelling is drawn from we
XMin_ref right vwe tail vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xload_left left left vdd held_load
Xload_right right right vdd held_load
Xpush z left vdd held_output  ; 1:107, outputs near 20 to 150 pA, transconductance near 1 nS
Xcopy pull_in right vdd held_output

* Pull mirror. At the fast corner a 0.15u/10u NMOS carries 1 nA at zero V_GS, ten times the
* current wanted here. So the sources sit on a PMOS diode and the gates follow pull_in through
* an NMOS follower that an off device biases, which lets the gates sit below the sources.
XMpull_ref pull_in pull_gate pull_source vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMpull z pull_gate pull_source vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMshift_pull vdd pull_in pull_gate vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMshift_bias pull_gate vss vss vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; off current, so the shift grows where the mirror leaks
XMraise vss vss pull_source pull_source sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; 0.17 V at fast, 0.31 V at slow

* Bleed bias. Both branches are copied, so that the bleed follows the tail and not the
* amplifier's output, and it sits on a raised source like the pull mirror.
Xbleed_left bleed_in left vdd held_output
Xbleed_right bleed_in right vdd held_output
XMbleed_ref bleed_in bleed_gate bleed_source vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMshift_bleed vdd bleed_in bleed_gate vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMshift_bleed_bias bleed_gate vss vss vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMraise_bleed vss vss bleed_source bleed_source sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends held_amplifier

* mirror gate drive
.subckt held_drive we vwe gate copy bleed_gate bleed_source vbn vdd vss
Xamplifier we vwe z bleed_gate bleed_source vbn vdd vss held_amplifier
* coupling of we to the amplifier output, 30 pF
Xcouple1 we z cap_cmim w=25.77u l=25.765u
Xcouple2 we z cap_cmim w=25.77u l=25.765u
Xcouple3 we z cap_cmim w=25.77u l=25.765u
Xcouple4 we z cap_cmim w=25.77u l=25.765u
Xcouple5 we z cap_cmim w=25.77u l=25.765u
Xcouple6 we z cap_cmim w=25.77u l=25.765u
Xcouple7 we z cap_cmim w=25.77u l=25.765u
Xcouple8 we z cap_cmim w=25.77u l=25.765u
Xcouple9 we z cap_cmim w=25.77u l=25.765u
Xcouple10 we z cap_cmim w=25.77u l=25.765u
Xcouple11 we z cap_cmim w=25.77u l=25.765u
Xcouple12 we z cap_cmim w=25.77u l=25.765u
Xcouple13 we z cap_cmim w=25.77u l=25.765u
Xcouple14 we z cap_cmim w=25.77u l=25.765u
Xcouple15 we z cap_cmim w=25.77u l=25.765u
Xcouple16 we z cap_cmim w=25.77u l=25.765u
Xcouple17 we z cap_cmim w=25.77u l=25.765u
Xcouple18 we z cap_cmim w=25.77u l=25.765u
Xcouple19 we z cap_cmim w=25.77u l=25.765u
Xcouple20 we z cap_cmim w=25.77u l=25.765u
Xcouple21 we z cap_cmim w=25.77u l=25.765u
Xcouple22 we z cap_cmim w=25.77u l=25.765u
Xcouple23 we z cap_cmim w=25.77u l=25.765u
Xcouple24 we z cap_cmim w=25.77u l=25.765u
Xcouple25 we z cap_cmim w=25.77u l=25.765u
Xcouple26 we z cap_cmim w=25.77u l=25.765u
Xcouple27 we z cap_cmim w=25.77u l=25.765u
Xcouple28 we z cap_cmim w=25.77u l=25.765u
Xcouple29 we z cap_cmim w=25.77u l=25.765u
Xcouple30 we z cap_cmim w=25.77u l=25.765u
XMlevel vdd z level vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; keeps z above the pull mirror's sources at slow, 100 nA
XMlevel_bias level copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcopy1 copy_node gate vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; I_S/4 copy
XMcopy2 gate gate copy_node vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfollower copy level gate level sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; well on its gate, so V_SG stays small at slow
XMfloor gate vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; off current, lowers level at fast and low I_S
* bridge, 7 pF
Xbridge1 we gate cap_cmim w=25.77u l=25.765u
Xbridge2 we gate cap_cmim w=25.77u l=25.765u
Xbridge3 we gate cap_cmim w=25.77u l=25.765u
Xbridge4 we gate cap_cmim w=25.77u l=25.765u
Xbridge5 we gate cap_cmim w=25.77u l=25.765u
Xbridge6 we gate cap_cmim w=25.77u l=25.765u
Xbridge7 we gate cap_cmim w=25.77u l=25.765u
Cw_z z vss 20f  ; coupling capacitor's bottom plate route
.ends held_drive

.subckt held_mirror we gate copy out bleed_gate bleed_source vdd vss
Xinput input_drain gate vdd vdd input_mirror_unit
Xoutput output_drain gate vdd vdd input_mirror_unit

* cascodes in their own wells
XMcascode_in we cascode input_drain input_drain sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcascode_out out cascode output_drain output_drain sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cascode bias on the copy
XMsink_diode copy copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsink cascode copy vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbias1 bias_node1 cascode vdd vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u
XMbias2 bias_node2 cascode bias_node1 vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u
XMbias3 cascode cascode bias_node2 vdd sg13_lv_pmos w=0.35u l=10u ad=0.119p as=0.119p pd=1.38u ps=1.38u

* Bleeds. Eight times the amplifier's output current at balance leaves we, so that at zero input the
* mirror's transconductance stays above the amplifier's and the loop stays damped. The copy
* that leaves the output stack matches it, and the cascodes, both with their gates on we,
* give the two bleed devices the same drain voltage.
XMbleed_in bleed_in_drain bleed_gate bleed_source vss sg13_lv_nmos w=0.6u l=10u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMbleed_in_cascode we we bleed_in_drain vss sg13_lv_nmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMbleed_out bleed_out_drain bleed_gate bleed_source vss sg13_lv_nmos w=0.6u l=10u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMbleed_out_cascode output_drain we bleed_out_drain vss sg13_lv_nmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold capacitor, 26 pF: sets the pole that a large Cdl behind a referred potentiostat makes
Xhold1 we vdd cap_cmim w=25.77u l=25.765u
Xhold2 we vdd cap_cmim w=25.77u l=25.765u
Xhold3 we vdd cap_cmim w=25.77u l=25.765u
Xhold4 we vdd cap_cmim w=25.77u l=25.765u
Xhold5 we vdd cap_cmim w=25.77u l=25.765u
Xhold6 we vdd cap_cmim w=25.77u l=25.765u
Xhold7 we vdd cap_cmim w=25.77u l=25.765u
Xhold8 we vdd cap_cmim w=25.77u l=25.765u
Xhold9 we vdd cap_cmim w=25.77u l=25.765u
Xhold10 we vdd cap_cmim w=25.77u l=25.765u
Xhold11 we vdd cap_cmim w=25.77u l=25.765u
Xhold12 we vdd cap_cmim w=25.77u l=25.765u
Xhold13 we vdd cap_cmim w=25.77u l=25.765u
Xhold14 we vdd cap_cmim w=25.77u l=25.765u
Xhold15 we vdd cap_cmim w=25.77u l=25.765u
Xhold16 we vdd cap_cmim w=25.77u l=25.765u
Xhold17 we vdd cap_cmim w=25.77u l=25.765u
Xhold18 we vdd cap_cmim w=25.77u l=25.765u
Xhold19 we vdd cap_cmim w=25.77u l=25.765u
Xhold20 we vdd cap_cmim w=25.77u l=25.765u
Xhold21 we vdd cap_cmim w=25.77u l=25.765u
Xhold22 we vdd cap_cmim w=25.77u l=25.765u
Xhold23 we vdd cap_cmim w=25.77u l=25.765u
Xhold24 we vdd cap_cmim w=25.77u l=25.765u
Xhold25 we vdd cap_cmim w=25.77u l=25.765u
Xhold26 we vdd cap_cmim w=25.77u l=25.765u

* wire loads
Cw_we we vss 20f
Cw_out out vss 10f
Cw_gate gate vss 50f
.ends held_mirror

.subckt input_mirror_held we vwe out vbn vdd vss
Xdrive we vwe gate copy bleed_gate bleed_source vbn vdd vss held_drive
Xmirror we gate copy out bleed_gate bleed_source vdd vss held_mirror
.ends input_mirror_held
