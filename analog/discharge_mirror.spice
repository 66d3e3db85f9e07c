* imara-pulse discharge mirror
.subckt discharge_mirror integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd vss

* left dummy, unit geometry
Xdum_l vss vss vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* unit 1, always biased, on pair A
Xu1s1 u1_x vbn u1_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matched to the reference diode
Xu1s2 u1_n1 vbn u1_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu1s3 u1_n2 vbn u1_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu1s4 u1_n3 vbn u1_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu1s5 u1_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu1c com_a vcn u1_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak inversion, low Vdsat

* units 2 to 10, cascodes switched by en_hi, on pair B
Xu2s1 u2_x vbn u2_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu2s2 u2_n1 vbn u2_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu2s3 u2_n2 vbn u2_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu2s4 u2_n3 vbn u2_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu2s5 u2_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu2c com_b vcn_hi u2_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu3s1 u3_x vbn u3_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu3s2 u3_n1 vbn u3_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu3s3 u3_n2 vbn u3_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu3s4 u3_n3 vbn u3_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu3s5 u3_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu3c com_b vcn_hi u3_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu4s1 u4_x vbn u4_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu4s2 u4_n1 vbn u4_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu4s3 u4_n2 vbn u4_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu4s4 u4_n3 vbn u4_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu4s5 u4_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu4c com_b vcn_hi u4_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu5s1 u5_x vbn u5_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu5s2 u5_n1 vbn u5_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu5s3 u5_n2 vbn u5_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu5s4 u5_n3 vbn u5_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu5s5 u5_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu5c com_b vcn_hi u5_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu6s1 u6_x vbn u6_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu6s2 u6_n1 vbn u6_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu6s3 u6_n2 vbn u6_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu6s4 u6_n3 vbn u6_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu6s5 u6_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu6c com_b vcn_hi u6_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu7s1 u7_x vbn u7_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu7s2 u7_n1 vbn u7_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu7s3 u7_n2 vbn u7_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu7s4 u7_n3 vbn u7_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu7s5 u7_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu7c com_b vcn_hi u7_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu8s1 u8_x vbn u8_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu8s2 u8_n1 vbn u8_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu8s3 u8_n2 vbn u8_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu8s4 u8_n3 vbn u8_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu8s5 u8_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu8c com_b vcn_hi u8_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu9s1 u9_x vbn u9_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu9s2 u9_n1 vbn u9_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu9s3 u9_n2 vbn u9_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu9s4 u9_n3 vbn u9_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu9s5 u9_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu9c com_b vcn_hi u9_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xu10s1 u10_x vbn u10_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu10s2 u10_n1 vbn u10_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu10s3 u10_n2 vbn u10_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu10s4 u10_n3 vbn u10_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu10s5 u10_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xu10c com_b vcn_hi u10_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* right dummy
Xdum_r vss vss vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Keep the switches small. The gate tunnelling current of an on switch
* (about 1 nA per um2 at fast) enters the steered branch and is not replaced.

* steering pair A
Xsw_ai integ steer_a com_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, low gate current
Xsw_ad vdump steer_a_b com_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* steering pair B
Xsw_bi integ steer_b com_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 360 nA with integ at 0.75 V, slow
Xsw_bd vdump steer_b_b com_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* range enable of the cascode line
Xen_p en_lo en_hi vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static inverter
Xen_n en_lo en_hi vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xen_pass vcn_hi en_hi vcn vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xen_off vcn_hi en_lo vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
Cw_a com_a vss 3f ; cascode beside pair A
Cw_b com_b vss 8f ; nine drains beside pair B
Cw_vcn_hi vcn_hi vss 5f
Cw_vbn vbn vss 10f ; line along the array
Cw_vcn vcn vss 5f

.ends discharge_mirror
