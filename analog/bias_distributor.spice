* imara-pulse bias distributor
.subckt bias_distributor iref vbn vcn vdd vss

* reference diode, one discharge unit
Xref1 ref_x vbn ref_n1 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref2 ref_n1 vbn ref_n2 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref3 ref_n2 vbn ref_n3 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref4 ref_n3 vbn ref_n4 vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xref5 ref_n4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrefc iref vcn ref_x vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak inversion, low Vdsat

* Drive vbn from a follower, not from iref. The gate tunnelling current of
* the unit stacks (20 pA each at typ, 60 pA at fast) would otherwise come out
* of the reference and pull every copy low by 0.5 to 2 %.
Xfol_b vcn iref vbn vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; narrow, runs at low Vds

* Stack the vcn follower on top of the vbn follower. Both share one gate and
* one current, so vcn - vbn is the Vgs difference of the pair (about 0.1 V),
* which holds the top of every unit stack at 0.21 to 0.27 V over the corners.
Xfol_c vdd iref vcn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 32 times wider per length

* follower sink, narrow copy of the unit (16 nA at typ)
Xsink1 vbn vbn sink_n1 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsink2 sink_n1 vbn sink_n2 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsink3 sink_n2 vbn sink_n3 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsink4 sink_n3 vbn sink_n4 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsink5 sink_n4 vbn vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Bridge the follower with 0.6 pF. Without it the loop through vbn, which
* carries the gates of every unit stack, rings in a limit cycle.
Xcomp iref vbn cap_cmim w=20u l=20u

.ends bias_distributor
