* imara-pulse input mirror, phase margin of the loop from we to the mirror gate

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

.param is_sensor=10n

Vsupply vdd 0 {vdd}

* The loop is broken at we, between the input cascode that drives it and the gate drive that senses
* it (follower gate and well, bridge). Both halves are the input mirror's own subcircuits, wired as
* input_mirror wires them, and the closed mirror at the end checks that wiring at DC and in AC.
* Middlebrook's double injection: a series voltage source in one run, a shunt current in the other.

* cell with the slowest potentiostat that the datasheet allows
Xcell_c we_c three_electrode_cell is={is_sensor}
Xcore_c we_c gate_c copy_c out_c vdd 0 input_mirror_core
Xdrive_c sense_c gate_c copy_c vdd input_mirror_drive
Vsplit_c break_c we_c 0
Vinject_c sense_c break_c dc 0 ac 1
Iinject_c 0 break_c dc 0 ac 0

* we unloaded by the cell, bias from a bench current source
Ibias_u we_u 0 {is_sensor}
Xcore_u we_u gate_u copy_u out_u vdd 0 input_mirror_core
Xdrive_u sense_u gate_u copy_u vdd input_mirror_drive
Vsplit_u break_u we_u 0
Vinject_u sense_u break_u dc 0 ac 1
Iinject_u 0 break_u dc 0 ac 0

* closed mirror with the cell, for the wiring check
Xcell_r we_r three_electrode_cell is={is_sensor}
Xmirror_r we_r out_r vdd 0 input_mirror
Iprobe_r 0 we_r dc 0 ac 0

* outputs held at 0.6 V through 1 kOhm, each with the integration capacitor
Vhold_c hold_c 0 0.6
Rhold_c hold_c out_c 1k
Xcap_c out_c 0 integ_cap
Vhold_u hold_u 0 0.6
Rhold_u hold_u out_u 1k
Xcap_u out_u 0 integ_cap
Vhold_r hold_r 0 0.6
Rhold_r hold_r out_r 1k
Xcap_r out_r 0 integ_cap

* Start Newton near the working point. Without these the operating point at slow, 0.5 nA fails
* every stepping method and lands on a state with we below vss.
.nodeset v(we_c)=0.5 v(we_u)=0.5 v(we_r)=0.5 v(gate_c)=0.75 v(gate_u)=0.75 v(xmirror_r.gate)=0.75
.nodeset v(xcore_c.input_drain)=1 v(xcore_u.input_drain)=1 v(xmirror_r.xcore.input_drain)=1
.nodeset v(xcore_c.output_drain)=1 v(xcore_u.output_drain)=1 v(xmirror_r.xcore.output_drain)=1
.nodeset v(xcore_c.cascode)=0.8 v(xcore_u.cascode)=0.8 v(xmirror_r.xcore.cascode)=0.8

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
    echo error: the broken loop differs from input_mirror at DC so the wiring of this deck is stale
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
    echo error: the impedance at we of the broken loop differs from input_mirror by $&wiring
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
