* imara-pulse input mirror, phase margin of the loop from we to the mirror gate, extracted core

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

.param is_sensor=10n

Vsupply vdd 0 {vdd}

* The loop is broken at we inside the extracted core, between the input cascode that drives it and
* the gate drive that senses it (follower gate and well, bridge). imara.stability writes core_split,
* the core with those terminals on a port of their own, and the whole core beside it checks the
* split at DC and in AC. Middlebrook's double injection: a series voltage source in one run, a shunt
* current in the other.

* cell with the slowest potentiostat that the datasheet allows
Xcell_c we_c three_electrode_cell is={is_sensor}
Xcore_c we_c out_c vdump steer_a steer_a_b steer_b steer_b_b vbn_c vcn_c en_hi iref_c vdd 0 sense_c core_split
Vsplit_c break_c we_c 0
Vinject_c sense_c break_c dc 0 ac 1
Iinject_c 0 break_c dc 0 ac 0

* we unloaded by the cell, bias from a bench current source
Ibias_u we_u 0 {is_sensor}
Xcore_u we_u out_u vdump steer_a steer_a_b steer_b steer_b_b vbn_u vcn_u en_hi iref_u vdd 0 sense_u core_split
Vsplit_u break_u we_u 0
Vinject_u sense_u break_u dc 0 ac 1
Iinject_u 0 break_u dc 0 ac 0

* whole core with the cell, for the wiring check
Xcell_r we_r three_electrode_cell is={is_sensor}
Xcore_r we_r out_r vdump steer_a steer_a_b steer_b steer_b_b vbn_r vcn_r en_hi iref_r vdd 0 core
Iprobe_r 0 we_r dc 0 ac 0

* integration nodes held at 0.6 V through 1 kOhm
Vhold_c hold_c 0 0.6
Rhold_c hold_c out_c 1k
Vhold_u hold_u 0 0.6
Rhold_u hold_u out_u 1k
Vhold_r hold_r 0 0.6
Rhold_r hold_r out_r 1k

* Keep the discharge mirror running with both steering pairs on vdump and the range low, so that
* I_B flows as it does between packets. Each core has its own bias distributor, because its
* reference unit closes that loop.
Vlow low 0 0
Vhigh high 0 {vdd}
Rsteer_a low steer_a 10k
Rsteer_a_b high steer_a_b 10k
Rsteer_b low steer_b 10k
Rsteer_b_b high steer_b_b 10k
Ren_hi low en_hi 10k
Vdump_src dump_src 0 0.50
Rdump dump_src vdump 1k
Iref_c vdd iref_c 40n
Rref_c vdd iref_c 100G
Xbias_c iref_c vbn_c vcn_c vdd 0 bias_distributor
Iref_u vdd iref_u 40n
Rref_u vdd iref_u 100G
Xbias_u iref_u vbn_u vcn_u vdd 0 bias_distributor
Iref_r vdd iref_r 40n
Rref_r vdd iref_r 100G
Xbias_r iref_r vbn_r vcn_r vdd 0 bias_distributor

* Start Newton near the working point. Without these the operating point at slow, 0.5 nA fails
* every stepping method and lands on a state with we below vss. The inner nets carry the
* extraction's flattened names.
.nodeset v(we_c)=0.5 v(we_u)=0.5 v(we_r)=0.5
.nodeset v(xcore_c.xmirror_gate)=0.75 v(xcore_u.xmirror_gate)=0.75 v(xcore_r.xmirror_gate)=0.75
.nodeset v(xcore_c.xmirror_xcore_input_drain)=1 v(xcore_u.xmirror_xcore_input_drain)=1 v(xcore_r.xmirror_xcore_input_drain)=1
.nodeset v(xcore_c.xmirror_xcore_output_drain)=1 v(xcore_u.xmirror_xcore_output_drain)=1 v(xcore_r.xmirror_xcore_output_drain)=1
.nodeset v(xcore_c.xmirror_xcore_cascode)=0.8 v(xcore_u.xmirror_xcore_cascode)=0.8 v(xcore_r.xmirror_xcore_cascode)=0.8

.control
set units=degree
set failed = 0
let worst = 1000

* The row's currents are 0.5, 10 and 100 nA. The cell's phase is worst near 1 kHz, where the loop
* crosses over at 2 to 5 nA, so those two are run as well.
foreach current 0.5n 2n 5n 10n 100n
  alterparam is_sensor=$current
  reset

  * check the bias and the split
  op
  let ratio_c = i(vhold_c)/$current
  let ratio_u = i(vhold_u)/$current
  let ratio_r = i(vhold_r)/$current
  let split_mv = abs(v(we_c) - v(we_r))*1e3
  echo bias at $current: out/I_S loaded $&ratio_c unloaded $&ratio_u closed $&ratio_r and we split against whole $&split_mv mV
  if abs(ratio_c - 1) > 0.02 or abs(ratio_u - 1) > 0.02 or abs(ratio_r - 1) > 0.02
    echo error: the mirror does not copy I_S at $current so the operating point is wrong
    set failed = 1
  end
  if split_mv > 0.1 or abs(ratio_c - ratio_r) > 1e-4
    echo error: the split core differs from the whole core at DC so the split or this deck is wrong
    set failed = 1
  end

  * voltage injection
  ac dec 40 0.1 1G
  set voltage_run = $curplot

  * current injection
  alter vinject_c acmag=0
  alter vinject_u acmag=0
  alter iinject_c acmag=1
  alter iinject_u acmag=1
  alter iprobe_r acmag=1
  ac dec 40 0.1 1G

  * The closed loop's impedance at we, split against whole. A wiring fault moves it by order one,
  * numerical noise by under 1 % even at a sharp resonance.
  let wiring = vecmax(abs(v(break_c)/v(we_r) - 1))
  echo impedance at we split against whole: $&wiring
  if wiring > 0.02
    echo error: the impedance at we of the split core differs from the whole core by $&wiring
    set failed = 1
  end

  * loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv_c = -{$voltage_run}.v(break_c)/{$voltage_run}.v(sense_c)
  let tv_u = -{$voltage_run}.v(break_u)/{$voltage_run}.v(sense_u)
  let ti_c = i(vsplit_c)/(-i(vinject_c))
  let ti_u = i(vsplit_u)/(-i(vinject_u))
  let gain_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
  let gain_u = (tv_u*ti_u - 1)/(tv_u + ti_u + 2)
  let magnitude_c = mag(gain_c)
  let magnitude_u = mag(gain_u)
  let phase_c = cph(gain_c)
  let phase_u = cph(gain_u)

  * negative feedback and gain at 0.1 Hz, so that a crossover exists
  if real(gain_c[0]) < 1 or real(gain_u[0]) < 1
    echo error: the loop gain at 0.1 Hz is not above 1 with negative feedback at $current
    set failed = 1
  end

  * margin at the first and the last crossover of each load
  foreach load c u
    let crossing_first = -1
    let crossing_last = -1
    let phase_first = 1000
    let phase_last = 1000
    meas ac crossing_first when magnitude_{$load}=1 fall=1
    meas ac crossing_last when magnitude_{$load}=1 fall=last
    meas ac phase_first find phase_{$load} at=crossing_first
    meas ac phase_last find phase_{$load} at=crossing_last
    let margin = 180 + phase_first
    if phase_last < phase_first
      let margin = 180 + phase_last
    end
    if crossing_first < 0 or crossing_last < 0 or phase_first > 999 or phase_last > 999
      echo error: no crossover of the loop gain for load $load at $current
      set failed = 1
    end
    echo load $load at $current: crossover $&crossing_first Hz phase margin $&margin deg
    if margin < worst
      let worst = margin
    end
  end
end

if $failed = 0
  let input_pm_deg = worst
  print input_pm_deg
else
  echo error: input_pm_deg not printed
end
.endc
.end
