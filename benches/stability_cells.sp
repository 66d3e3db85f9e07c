* imara-pulse input mirror, phase margin over a grid of cells with a referred potentiostat

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

.param is_sensor=10n cdl=1n rsol=1k gbw=1Meg

Vsupply vdd 0 {vdd}

* Break the loop at we inside the extracted core as the stability deck does (core_split from
* imara.stability), with Middlebrook's double injection.
Xcell_c we_c three_electrode_cell_tap is={is_sensor} cdl={cdl} rsol={rsol} gbw={gbw}
Xcore_c we_c out_c vdump steer_a steer_a_b steer_b steer_b_b vbn_c vcn_c en_hi iref_c vdd 0 sense_c core_split
Vsplit_c break_c we_c 0
Vinject_c sense_c break_c dc 0 ac 1
Iinject_c 0 break_c dc 0 ac 0

* whole core with the same cell, for the wiring check
Xcell_r we_r three_electrode_cell_tap is={is_sensor} cdl={cdl} rsol={rsol} gbw={gbw}
Xcore_r we_r out_r vdump steer_a steer_a_b steer_b steer_b_b vbn_r vcn_r en_hi iref_r vdd 0 core
Iprobe_r 0 we_r dc 0 ac 0

* integration nodes held at 0.6 V through 1 kOhm
Vhold_c hold_c 0 0.6
Rhold_c hold_c out_c 1k
Vhold_r hold_r 0 0.6
Rhold_r hold_r out_r 1k

* discharge mirror running, both steering pairs on vdump, low range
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
Iref_r vdd iref_r 40n
Rref_r vdd iref_r 100G
Xbias_r iref_r vbn_r vcn_r vdd 0 bias_distributor

* start Newton near the working point, as the stability deck does
.nodeset v(we_c)=0.5 v(we_r)=0.5
.nodeset v(xcore_c.xmirror_gate)=0.75 v(xcore_r.xmirror_gate)=0.75
.nodeset v(xcore_c.xmirror_xcore_input_drain)=1 v(xcore_r.xmirror_xcore_input_drain)=1
.nodeset v(xcore_c.xmirror_xcore_output_drain)=1 v(xcore_r.xmirror_xcore_output_drain)=1
.nodeset v(xcore_c.xmirror_xcore_cascode)=0.8 v(xcore_r.xmirror_xcore_cascode)=0.8

.control
set units=degree
set failed = 0

* One line a point. A point whose operating point or split check fails is reported and counted,
* never left out.
foreach current 0.5n 10n 100n
  foreach capacitance 0.1n 1n 10n 1u
    foreach resistance 100 10k
      foreach bandwidth 10k 1Meg
        alterparam is_sensor=$current
        alterparam cdl=$capacitance
        alterparam rsol=$resistance
        alterparam gbw=$bandwidth
        reset
        set label = "cell cdl=$capacitance rsol=$resistance gbw=$bandwidth is=$current"

        * check the bias and the split
        op
        let ratio_c = i(vhold_c)/$current
        let ratio_r = i(vhold_r)/$current
        let split_mv = abs(v(we_c) - v(we_r))*1e3
        echo level $label: we $&v(we_c) V counter $&v(xcell_c.counter) V iref $&v(iref_c) V
        if abs(ratio_c - 1) > 0.02 or abs(ratio_r - 1) > 0.02 or split_mv > 0.1
          echo point $label: bias wrong, out/I_S $&ratio_c split $&split_mv mV
          set failed = 1
        else
          ac dec 20 0.01 1G
          set voltage_run = $curplot
          alter vinject_c acmag=0
          alter iinject_c acmag=1
          ac dec 20 0.01 1G
          alter vinject_c acmag=1
          alter iinject_c acmag=0
          let tv = -{$voltage_run}.v(break_c)/{$voltage_run}.v(sense_c)
          let ti = i(vsplit_c)/(-i(vinject_c))
          let gain = (tv*ti - 1)/(tv + ti + 2)
          let magnitude = mag(gain)
          let phase = cph(gain)
          let crossing_first = -1
          let crossing_last = -1
          let phase_first = 1000
          let phase_last = 1000
          meas ac crossing_first when magnitude=1 fall=1
          meas ac crossing_last when magnitude=1 fall=last
          meas ac phase_first find phase at=crossing_first
          meas ac phase_last find phase at=crossing_last
          if crossing_first < 0 or crossing_last < 0 or phase_first > 999 or phase_last > 999 or real(gain[0]) < 1
            echo point $label: no crossover, or loop gain at 0.01 Hz below 1
            set failed = 1
          else
            let margin = 180 + phase_first
            if phase_last < phase_first
              let margin = 180 + phase_last
            end
            echo point $label: crossover $&crossing_last Hz margin $&margin deg
          end
        end
        destroy all
      end
    end
  end
end

if $failed = 1
  echo note: some points gave no margin, listed above
end
.endc
.end
