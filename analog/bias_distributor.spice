* imara-pulse bias distributor
.subckt bias_distributor iref vbn vcn vdd vss

* The reference unit is drawn in the discharge mirror's array, and its drain
* is the iref node. The loop from iref through the followers, vbn and vcn and
* back through the reference unit therefore closes through the top.

* Drive vbn from a follower, not from iref. The gate tunnelling current of
* the eleven unit stacks (50 pA each at typ, 180 pA at fast) would otherwise
* come out of the reference and pull every copy low by 1.4 to 5 %.
Xfol_b vcn iref vbn vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; narrow, runs at low Vds

* Stack the vcn follower on top of the vbn follower. Both share one gate and
* one current, so vcn - vbn is the Vgs difference of the pair (about 0.1 V),
* which holds the top of every unit stack at 0.22 to 0.29 V over the corners.
Xfol_c vdd iref vcn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 32 times wider per length

* Sink 64 to 88 nA through the followers (76 nA at typ). Only this current
* pulls vbn down after the nine high-range stacks turn on and push it up by
* 5 to 7 mV, and it sets the follower pole beyond the loop crossover.
Xsink1 vbn vbn sink_n1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xsink2 sink_n1 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Hold iref with 2.4 pF and bridge it to vbn with 0.6 pF. The iref node
* integrates the reference unit's current, and vbn carries the gates of
* every unit stack (about 8 pF), so the loop needs a dominant pole at iref
* for 60 degrees of phase margin.
Xhold iref vss cap_cmim w=40u l=40u
Xbridge iref vbn cap_cmim w=20u l=20u

.ends bias_distributor
