* imara-pulse input-referred current noise at 10 nA, low range, from .noise

.include lib/kit_typ.spice
.include lib/cells.spice
.param iref_value=40n is_sensor=10n branch_on=0

Vsupply vdd 0 {vdd}

* input mirror fed by the cell, output held at vref
Rsol we electrode 1k
Cdl electrode counter 1n
Rct electrode counter 10G
Ifar electrode counter dc {is_sensor - (0.6 - 101k*is_sensor)/10G} ac 1
Epot drive 0 we 0 1
Vpot drive setpoint dc 0.6
Rpot setpoint counter 100k
* drawn core, integ held at vref, one discharge branch steered by branch_on
Xcore we integ vdump steer_a steer_a_b 0 vdd vbn vcn 0 iref vdd 0 core
Vhold integ 0 0.60
Hsense sense 0 Vhold 1
Vsteer_a steer_a_src 0 {branch_on * vdd}
Rsteer_a steer_a_src steer_a 10k
Vsteer_a_b steer_a_b_src 0 {vdd - branch_on * vdd}
Rsteer_a_b steer_a_b_src steer_a_b 10k

* bias distributor
Iref_src vdd iref dc {iref_value} ac 1
Rref_out vdd iref 100G
Vdump vdump_src 0 0.50
Rdump vdump_src vdump 1k
Xbias iref vbn vcn vdd 0 bias_distributor
Cw_vbn vbn 0 20f
Cw_vcn vcn 0 15f

* start Newton near the working point
.nodeset v(we)={vdd-0.6} v(xcore.xmirror.gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75

.control
* mirror alone, the branch on vdump, referred to the Faradaic source
noise v(sense) ifar dec 20 1 1k

* branch on integ as well
alterparam branch_on=1
reset
noise v(sense) ifar dec 20 1 1k

* branch share from the difference of the output noise powers
let mirror_pa = noise2.inoise_total * 1e12
let alone_pa = noise2.onoise_total * 1e12
let both_pa = noise4.onoise_total * 1e12
if both_pa > alone_pa
  let branch_pa = sqrt(both_pa^2 - alone_pa^2)

  * combine, the branch weighted by the duty d = 0.25
  let in_rms_pa = sqrt(mirror_pa^2 + 0.25 * branch_pa^2)
  print mirror_pa branch_pa
  print in_rms_pa
else
  echo error: the branch adds no output noise, so the steering of this deck is wrong
end
.endc
.end
