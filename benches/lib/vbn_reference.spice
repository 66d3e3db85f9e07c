* Bench reference unit for vbn: 40 nA into nine 0.8u/10u NMOS in series

.subckt vbn_reference vbn supply vss
Iref supply vbn 40n
XM1 vbn vbn n1 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM2 n1 vbn n2 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM3 n2 vbn n3 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM4 n3 vbn n4 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM5 n4 vbn n5 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM6 n5 vbn n6 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM7 n6 vbn n7 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM8 n7 vbn n8 vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM9 n8 vbn vss vss sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends vbn_reference
