* imara-pulse working-electrode level at DC

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

.param is_sensor=10n integ_level=0.6

Vsupply vdd 0 {vdd}
Xcell we three_electrode_cell is={is_sensor}
Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd 0 core

* integ held through 1 kOhm
Vhold hold 0 {integ_level}
Rhold hold integ 1k

* discharge mirror biased, both pairs on vdump
Iref_src vdd iref 40n
Rref_out vdd iref 100G
Xbias iref vbn vcn vdd 0 bias_distributor
Vdump_src dump_src 0 0.50
Rdump dump_src vdump 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rsteer_a low steer_a 10k
Rsteer_a_b high steer_a_b 10k
Rsteer_b low steer_b 10k
Rsteer_b_b high steer_b_b 10k
Ren_hi low en_hi 10k

* start Newton near the working point, as in the stability deck
.nodeset v(we)=0.5 v(xcore.xmirror.gate)=0.75 v(xcore.xmirror.xcore.input_drain)=1 v(xcore.xmirror.xcore.output_drain)=1 v(xcore.xmirror.xcore.cascode)=0.8

.control
set failed = 0
let lowest = 10
let highest = -10
foreach current 0.5n 10n 100n
  foreach level 0.35 0.75
    alterparam is_sensor=$current
    alterparam integ_level=$level
    reset
    op
    let ratio = i(vhold)/$current
    let level_now = v(we)
    echo we at $current and integ $level V: $&level_now V with out/I_S $&ratio

    * a wrong operating point shows as a mirror that does not copy I_S
    if abs(ratio - 1) > 0.02
      echo error: the mirror does not copy I_S at $current and integ $level V
      set failed = 1
    end
    if level_now < lowest
      let lowest = level_now
    end
    if level_now > highest
      let highest = level_now
    end
  end
end

if $failed = 0
  let we_min_v = lowest
  let we_max_v = highest
  print we_min_v
  print we_max_v
else
  echo error: we_min_v and we_max_v not printed
end
.endc
.end
