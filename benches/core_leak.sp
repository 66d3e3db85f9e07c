* imara-pulse drawn core, zero-point leakage of the integration node, low range

.include lib/cell.spice

* supply, and the unit bias from diode-connected kit stacks. Keep them at the
* unit's geometry (nine 0.8u/10u) when the units change.
Vsupply vdd 0 {vdd}
Ibn vdd vbn 40n
Xbn1 vbn vbn bn1 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn2 bn1 vbn bn2 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn3 bn2 vbn bn3 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn4 bn3 vbn bn4 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn5 bn4 vbn bn5 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn6 bn5 vbn bn6 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn7 bn6 vbn bn7 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn8 bn7 vbn bn8 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xbn9 bn8 vbn 0 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* The cascode line sits one cascode V_GS above a second diode stack, so the
* unit tops are held near vbn, well out of triode.
Icn vdd vcn 40n
Xcn vcn vcn cn0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcn1 cn0 cn0 cn1 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn2 cn1 cn0 cn2 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn3 cn2 cn0 cn3 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn4 cn3 cn0 cn4 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn5 cn4 cn0 cn5 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn6 cn5 cn0 cn6 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn7 cn6 cn0 cn7 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn8 cn7 cn0 cn8 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcn9 cn8 cn0 0 0 sg13_lv_nmos w=0.8u l=10u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* zero input through the cell
Xcell we three_electrode_cell is=0

* both steering pairs on vdump, range low, through the bench source impedances
Vlow low 0 0
Vhigh high 0 {vdd}
Rsteer_a low steer_a 10k
Rsteer_a_b high steer_a_b 10k
Rsteer_b low steer_b 10k
Rsteer_b_b high steer_b_b 10k
Ren_hi low en_hi 10k
Vdump_src dump_src 0 0.50
Rdump dump_src vdump 1k

* reference unit drain on the supply, since the bench sets its gate lines
Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd vdd 0 core

* integ forced across the working window
Vforce integ 0 0.6

.control
set num_threads=1
dc vforce 0.35 0.75 0.01
let leak = abs(i(vforce))
meas dc worst_current max leak
let worst_pa = worst_current * 1e12
print worst_pa
.endc
.end
