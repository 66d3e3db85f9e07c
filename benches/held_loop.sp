* imara-pulse held input stage, loop gain at we over a grid of cells

.include lib/kit_typ.spice
.include ../analog/input_mirror.spice
.include ../analog/input_mirror_held.spice
.include lib/cell.spice

.param vdd=1.2 is_sensor=10n cdl=1n rsol=1k gbw=1Meg

.include lib/vbn_reference.spice

Vsupply vdd 0 {vdd}
Vreference reference 0 {vdd}
Vwe_src vwe_src 0 0.75

* The loop is broken inside the block with Middlebrook's double injection. imara.held writes
* input_mirror_held_split, the block with its drive's we terminal (amplifier input, coupling and
* bridge capacitors) moved to a port sense. The load side, break_c = we_c, holds the cell, the
* mirror's input cascode, the hold capacitor and the wiring; the sense side holds the drive. A break
* at the block's we port would leave the whole loop on the block's side, and the double injection
* then reads a loop gain of zero.
Xcell_c we_c three_electrode_cell_tap is={is_sensor} cdl={cdl} rsol={rsol} gbw={gbw}
Xheld_c we_c vwe_c out_c vbn_c vdd 0 sense_c input_mirror_held_split
Vsplit_c break_c we_c 0
Vinject_c sense_c break_c dc 0 ac 1
Iinject_c 0 break_c dc 0 ac 0

* the same split with a plain current source
Isensor_u we_u 0 {is_sensor}
Xheld_u we_u vwe_u out_u vbn_u vdd 0 sense_u input_mirror_held_split
Vsplit_u break_u we_u 0
Vinject_u sense_u break_u dc 0 ac 1
Iinject_u 0 break_u dc 0 ac 0

* whole block with the cell, for the wiring check
Xcell_r we_r three_electrode_cell_tap is={is_sensor} cdl={cdl} rsol={rsol} gbw={gbw}
Xheld_r we_r vwe_r out_r vbn_r vdd 0 input_mirror_held

* vwe through 1 kOhm and a reference unit each. integ is held through 1 kOhm at 0.75 V, the level
* of the hold run whose sweeps give the operating points.
Rwe_c vwe_src vwe_c 1k
Rwe_u vwe_src vwe_u 1k
Rwe_r vwe_src vwe_r 1k
Vhold_c hold_c 0 0.75
Rhold_c hold_c out_c 1k
Vhold_u hold_u 0 0.75
Rhold_u hold_u out_u 1k
Vhold_r hold_r 0 0.75
Rhold_r hold_r out_r 1k
Xreference_c vbn_c reference 0 vbn_reference
Xreference_u vbn_u reference 0 vbn_reference
Xreference_r vbn_r reference 0 vbn_reference

.control
set units=degree

* These vectors are made before the first analysis, in the constants plot, because a vector made
* after an analysis belongs to that analysis's plot and is gone after the next one.
let current = @isensor_u[dc]
let failures = 0
let unloaded_pending = 1
let bad_c = 0
let bad_u = 0

* One line a point, the unloaded one with the first cell. A point whose operating point is off is
* reported and counted, never left out.
foreach capacitance 0.1n 1n 10n 1u
  foreach resistance 100 10k
    foreach bandwidth 10k 1Meg
      alterparam cdl=$capacitance
      alterparam rsol=$resistance
      alterparam gbw=$bandwidth
      reset
      set label = "cell cdl=$capacitance rsol=$resistance gbw=$bandwidth is=$&current"
      set unloaded = "unloaded is=$&current"

      * check the operating points and the split
      op
      let offset_c = v(we_c) - v(vwe_c)
      let offset_u = v(we_u) - v(vwe_u)
      let copy_c = i(vhold_c)/current
      let copy_u = i(vhold_u)/current
      let split = v(we_c) - v(we_r)
      echo level $label: we $&v(we_c) V counter $&v(xcell_c.counter) V
      let bad_c = abs(offset_c) gt 20m or abs(copy_c - 1) gt 0.02 or abs(split) gt 0.1m
      let bad_u = abs(offset_u) gt 20m or abs(copy_u - 1) gt 0.02
      if bad_c
        echo point $label: operating point off, we-vwe $&offset_c V out/I_S $&copy_c split $&split V
        let failures = failures + 1
      end
      if unloaded_pending and bad_u
        echo point $unloaded: operating point off, we-vwe $&offset_u V out/I_S $&copy_u
        let failures = failures + 1
        let unloaded_pending = 0
      end

      * voltage run, then current run
      if not bad_c or unloaded_pending
        ac dec 20 1u 1G
        set voltage_run = $curplot
        alter vinject_c acmag=0
        alter vinject_u acmag=0
        alter iinject_c acmag=1
        alter iinject_u acmag=1
        ac dec 20 1u 1G
        alter vinject_c acmag=1
        alter vinject_u acmag=1
        alter iinject_c acmag=0
        alter iinject_u acmag=0

        * The broken loop's phase can rise from 0 at DC (a pole in the right half plane), so cph
        * reaches the crossover above 0 degrees. The margin takes the phase into (-360, 0].
        foreach load c u
          let tv = -{$voltage_run}.v(break_$load)/{$voltage_run}.v(sense_$load)
          let ti = i(vsplit_$load)/(-i(vinject_$load))
          let gain = (tv*ti - 1)/(tv + ti + 2)
          let magnitude = mag(gain)
          let phase = cph(gain)
          let top = length(gain) - 1
          let found_$load = real(gain[0]) ge 1 and magnitude[top] lt 1
          let crossover_$load = 0
          let margin_$load = 0
          if found_$load
            meas ac crossing_first when magnitude=1 fall=1
            meas ac crossing_last when magnitude=1 fall=last
            meas ac phase_first find phase at=crossing_first
            meas ac phase_last find phase at=crossing_last
            let margin_first = 180 + phase_first - 360*ceil(phase_first/360)
            let margin_last = 180 + phase_last - 360*ceil(phase_last/360)
            let crossover_$load = crossing_last
            let margin_$load = margin_first
            if margin_last < margin_first
              let margin_$load = margin_last
            end
          end
        end

        if not bad_c
          if found_c
            echo point $label: crossover $&crossover_c Hz margin $&margin_c deg
          else
            echo point $label: no crossover, or loop gain at 1 uHz below 1
            let failures = failures + 1
          end
        end
        if unloaded_pending
          if found_u
            echo point $unloaded: crossover $&crossover_u Hz margin $&margin_u deg
          else
            echo point $unloaded: no crossover, or loop gain at 1 uHz below 1
            let failures = failures + 1
          end
          let unloaded_pending = 0
        end
      end
      destroy all
    end
  end
end

echo failed points: $&failures
.endc
.end
