* classic low-voltage cascoded diode: iref drives the unit gates directly
.subckt bias_distributor iref vbn vcn vdd vss
Xref1 ref_x iref ref_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref2 ref_n1 iref ref_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref3 ref_n2 iref ref_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref4 ref_n3 iref ref_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref5 ref_n4 iref vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrefc iref vcn ref_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Rtie iref vbn 1
Xfol_c vdd iref vcn_top vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xfol_b vcn_top vcn_top vcn vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xs1 vcn vbn s1 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs2 s1 vbn vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
