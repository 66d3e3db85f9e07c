* imara-pulse input-referred current noise at 10 nA, low range, from .noise

.include lib/kit_typ.spice
.include lib/cells.spice
.param iref_value=40n is_sensor=10n

Vsupply vdd 0 {vdd}

* input mirror fed by the cell, output held at vref
Rsol we electrode 1k
Cdl electrode counter 1n
Rct electrode counter 10G
Ifar electrode counter dc {is_sensor - (0.6 - 101k*is_sensor)/10G} ac 1
Epot drive 0 we 0 1
Vpot drive setpoint dc 0.6
Rpot setpoint counter 100k
Xmirror we mirror_out vdd 0 input_mirror
Vhold_mirror mirror_out 0 0.60
Hsense_mirror sense_mirror 0 Vhold_mirror 1

* one discharge branch steered into the held node
Iref_src vdd iref dc {iref_value} ac 1
Rref_out vdd iref 100G
Vdump vdump_src 0 0.50
Rdump vdump_src vdump 1k
Xbias iref vbn vcn vdd 0 bias_distributor
Xdischarge branch_out vdump vdd 0 0 vdd vbn vcn 0 vdd 0 iref discharge_mirror
Vhold_branch branch_out 0 0.60
Hsense_branch sense_branch 0 Vhold_branch 1
Cw_vbn vbn 0 20f
Cw_vcn vcn 0 15f

.control
* mirror, referred to the Faradaic source
noise v(sense_mirror) ifar dec 20 1 1k

* discharge branch, current at the held node
noise v(sense_branch) iref_src dec 20 1 1k

* combine, the branch weighted by the duty d = 0.25
let mirror_pa = noise2.inoise_total * 1e12
let branch_pa = noise4.onoise_total * 1e12
let in_rms_pa = sqrt(mirror_pa^2 + 0.25 * branch_pa^2)
print mirror_pa branch_pa
print in_rms_pa
.endc
.end
