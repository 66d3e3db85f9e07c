* imara-pulse bias loop, loop gain at DC bias in both ranges

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

.param vdd=1.2 iref_value=40n range_select=0

* supply and bench sources
Vsupply vdd 0 {vdd}
Iref_src vdd iref {iref_value}
Rref_out vdd iref 100G
Vhold integ 0 0.5
Vdump_src dump_src 0 0.50
Rdump dump_src vdump 1k
Vref_src vref_src 0 0.60
Rref vref_src vref 1k

* steering held with pair A on integ, and pair B too in the high range
Vsteer_a steer_a_src 0 {vdd}
Rsteer_a steer_a_src steer_a 10k
Vsteer_a_b steer_a_b_src 0 0
Rsteer_a_b steer_a_b_src steer_a_b 10k
Vsteer_b steer_b_src 0 {range_select * vdd}
Rsteer_b steer_b_src steer_b 10k
Vsteer_b_b steer_b_b_src 0 {vdd - range_select * vdd}
Rsteer_b_b steer_b_b_src steer_b_b 10k
Venable enable_src 0 {range_select * vdd}
Renable enable_src en_hi 10k

* Break the loop in the wire from the reference unit's drain to the iref node.
* Vprobe and Iprobe inject in turn, and the loop gain follows from both runs.
Vprobe iref ref_drain dc 0 ac 1
Iprobe 0 iref dc 0 ac 0
Xbias iref vbn vcn vdd 0 bias_distributor
Xcell we three_electrode_cell is=0.5n
Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi ref_drain vdd 0 core
Xcomparator integ vref decision vbn en_hi vdd 0 comparator
Cw_vbn vbn 0 15f
Cw_vcn vcn 0 5f

* Start Newton near the working point: from zero the input mirror's operating point lands with
* we below vss.
.nodeset v(we)={vdd-0.6} v(xcore.xmirror_gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75

.control
* low range
op
ac dec 40 1 100meg
let tv = -v(ref_drain) / v(iref)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_low when loop_db=0 fall=1
meas ac phase_low find loop_deg when loop_db=0 fall=1
let pm_low = 180 + phase_low
set pm_low_kept = "$&pm_low"

* high range
alterparam range_select=1
reset
alter vprobe ac = 1
alter iprobe ac = 0
op
ac dec 40 1 100meg
let tv = -v(ref_drain) / v(iref)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_high when loop_db=0 fall=1
meas ac phase_high find loop_deg when loop_db=0 fall=1
let pm_high = 180 + phase_high

* worst of both ranges
let pm_low = $pm_low_kept
let bias_pm_deg = pm_low
if pm_high < pm_low
  let bias_pm_deg = pm_high
end
print pm_low pm_high
print bias_pm_deg
.endc
.end
