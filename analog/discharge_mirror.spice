* imara-pulse discharge mirror
.subckt discharge_mirror integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd vss iref

* left dummy
Xdum_l vss vss vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; unit geometry

* The nine high-range units share one range switch between their third and
* fourth stack devices, with their midpoints tied because only their sum is
* mirrored. Their cascode gates stay on vcn, so no gate line moves at a range
* change. At turn-on the three devices above the switch release about the
* channel charge that the six below it take up, and the first high-range
* packet reads 1 to 4 % high, against +44 % with the switch at the cascode
* gate and -33 % with it at the bottom of the stack.

* unit 2
Xu2c com_b vcn u2_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak inversion, low Vdsat
Xu2s1 u2_x vbn u2_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 0.8u/90u, gm/I 11.9 /V at slow 0 C
Xu2s2 u2_n1 vbn u2_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s3 u2_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s4 mid_low vbn u2_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s5 u2_n4 vbn u2_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s6 u2_n5 vbn u2_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s7 u2_n6 vbn u2_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s8 u2_n7 vbn u2_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu2s9 u2_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 4
Xu4c com_b vcn u4_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu4s1 u4_x vbn u4_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s2 u4_n1 vbn u4_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s3 u4_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s4 mid_low vbn u4_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s5 u4_n4 vbn u4_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s6 u4_n5 vbn u4_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s7 u4_n6 vbn u4_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s8 u4_n7 vbn u4_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu4s9 u4_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 6
Xu6c com_b vcn u6_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu6s1 u6_x vbn u6_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s2 u6_n1 vbn u6_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s3 u6_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s4 mid_low vbn u6_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s5 u6_n4 vbn u6_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s6 u6_n5 vbn u6_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s7 u6_n6 vbn u6_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s8 u6_n7 vbn u6_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu6s9 u6_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 8
Xu8c com_b vcn u8_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu8s1 u8_x vbn u8_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s2 u8_n1 vbn u8_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s3 u8_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s4 mid_low vbn u8_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s5 u8_n4 vbn u8_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s6 u8_n5 vbn u8_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s7 u8_n6 vbn u8_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s8 u8_n7 vbn u8_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu8s9 u8_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 10
Xu10c com_b vcn u10_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu10s1 u10_x vbn u10_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s2 u10_n1 vbn u10_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s3 u10_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s4 mid_low vbn u10_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s5 u10_n4 vbn u10_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s6 u10_n5 vbn u10_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s7 u10_n6 vbn u10_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s8 u10_n7 vbn u10_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu10s9 u10_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* Reference unit in the centre slot, unit 1 beside it. The ten units centre
* on the reference's slot. The reference drain is the iref node of the bias
* loop.
Xrefc iref vcn ref_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrefs1 ref_x vbn ref_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs2 ref_n1 vbn ref_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs3 ref_n2 vbn ref_n3 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs4 ref_n3 vbn ref_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs5 ref_n4 vbn ref_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs6 ref_n5 vbn ref_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs7 ref_n6 vbn ref_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs8 ref_n7 vbn ref_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xrefs9 ref_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 1
Xu1c com_a vcn u1_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu1s1 u1_x vbn u1_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s2 u1_n1 vbn u1_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s3 u1_n2 vbn u1_n3 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s4 u1_n3 vbn u1_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s5 u1_n4 vbn u1_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s6 u1_n5 vbn u1_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s7 u1_n6 vbn u1_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s8 u1_n7 vbn u1_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu1s9 u1_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 9
Xu9c com_b vcn u9_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu9s1 u9_x vbn u9_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s2 u9_n1 vbn u9_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s3 u9_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s4 mid_low vbn u9_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s5 u9_n4 vbn u9_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s6 u9_n5 vbn u9_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s7 u9_n6 vbn u9_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s8 u9_n7 vbn u9_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu9s9 u9_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 7
Xu7c com_b vcn u7_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu7s1 u7_x vbn u7_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s2 u7_n1 vbn u7_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s3 u7_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s4 mid_low vbn u7_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s5 u7_n4 vbn u7_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s6 u7_n5 vbn u7_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s7 u7_n6 vbn u7_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s8 u7_n7 vbn u7_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu7s9 u7_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 5
Xu5c com_b vcn u5_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu5s1 u5_x vbn u5_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s2 u5_n1 vbn u5_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s3 u5_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s4 mid_low vbn u5_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s5 u5_n4 vbn u5_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s6 u5_n5 vbn u5_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s7 u5_n6 vbn u5_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s8 u5_n7 vbn u5_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu5s9 u5_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* unit 3
Xu3c com_b vcn u3_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xu3s1 u3_x vbn u3_n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s2 u3_n1 vbn u3_n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s3 u3_n2 vbn mid_up vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s4 mid_low vbn u3_n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s5 u3_n4 vbn u3_n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s6 u3_n5 vbn u3_n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s7 u3_n6 vbn u3_n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s8 u3_n7 vbn u3_n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xu3s9 u3_n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* right dummy
Xdum_r vss vss vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* steering pair A, minimum size for low gate current
Xsw_ai integ steer_a com_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsw_ad vdump steer_a_b com_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* steering pair B
Xsw_bi integ steer_b com_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 360 nA with integ at 0.75 V, slow
Xsw_bd vdump steer_b_b com_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* range switch of units 2 to 10
Xrange mid_up en_hi mid_low vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.2 mV at 360 nA, slow

* wire loads
Cw_a com_a vss 3f ; cascode beside pair A
Cw_b com_b vss 8f ; nine drains beside pair B
Cw_mid_up mid_up vss 5f
Cw_mid_low mid_low vss 5f
Cw_vbn vbn vss 20f ; line along the array
Cw_vcn vcn vss 10f
Cw_iref iref vss 3f

.ends discharge_mirror
