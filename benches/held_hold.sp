* imara-pulse held input stage, hold of we at vwe at DC

.include lib/kit_typ.spice
.include ../analog/input_mirror.spice
.include ../analog/input_mirror_held.spice

.param vdd=1.2 is_sensor=10n integ=0.35

.include lib/vbn_reference.spice

* The reference unit has a supply of its own, so that i(vsupply) is the block's alone.
Vsupply vdd 0 {vdd}
Vreference reference 0 {vdd}
Xreference vbn reference 0 vbn_reference

* vwe through 1 kOhm, I_S drawn out of we through a meter. imara.held starts the loop deck at
* this deck's raw files, by the names xheld, we, vwe, out, vbn and vsensor.
Vwe_src vwe_src 0 0.75
Rwe vwe_src vwe 1k
Vsensor we sensor 0
Isensor sensor 0 {is_sensor}
Xheld we vwe out vbn vdd 0 input_mirror_held

* integ held through 1 kOhm
Vhold hold 0 {integ}
Rhold hold out 1k

.control
let current = @isensor[dc]
let level = @vhold[dc]

* A run with is_sensor=0 takes the operating point at I_S = 0 alone. ngspice may fall back to its
* transient op there, and its notes on stderr could not be told apart from those of the sweeps.
if current = 0
  op
  let difference = v(we) - v(vwe)
  echo hold zero integ=$&level: we-vwe $&difference V
  quit
end

* operating point at is_sensor, then both sweeps from 10 nA by continuation
op
write start.raw
let difference = v(we) - v(vwe)
let copy = abs(i(vhold)/i(vsensor) - 1)
let supply = -i(vsupply) - i(vsensor) - i(vhold)
echo hold start integ=$&level is=$&current: we-vwe $&difference V copy $&copy extra $&supply A

foreach stop 100n 0.5n
  let step = -0.1n
  if $stop > 10n
    let step = 0.5n
  end
  dc isensor 10n $stop $&step
  write sweep_{$stop}.raw

  * worst error over the sweep and the current where it occurs
  let error = abs(v(we) - v(vwe))
  let error_worst = vecmax(error)
  let error_at = vecmax((error ge error_worst)*i(vsensor))
  let copy = abs(i(vhold)/i(vsensor) - 1)
  let copy_worst = vecmax(copy)
  let copy_at = vecmax((copy ge copy_worst)*i(vsensor))
  echo hold sweep to $stop worst: we-vwe $&error_worst V at $&error_at A copy $&copy_worst at $&copy_at A

  * last point of the sweep
  let last = length(error) - 1
  let end_current = i(vsensor)[last]
  let end_difference = v(we)[last] - v(vwe)[last]
  let end_copy = copy[last]
  let end_supply = -i(vsupply)[last] - i(vsensor)[last] - i(vhold)[last]
  echo hold sweep to $stop end is=$&end_current: we-vwe $&end_difference V copy $&end_copy extra $&end_supply A
end
.endc
.end
