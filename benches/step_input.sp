* imara-pulse input mirror, 5 % current step at we

.include lib/kit_typ.spice
.include lib/cells.spice

.param is_sensor=100n

Vsupply vdd 0 {vdd}

* we unloaded by the cell, driven from a bench current source
Isensor we 0 pwl(0 {is_sensor} 200u {is_sensor} 200.01u {1.05*is_sensor})
Xmirror we integ vdd 0 input_mirror

* integ held through 1 kOhm with its capacitor
Vhold hold 0 0.6
Rhold hold integ 1k
Xcap integ 0 integ_cap

.nodeset v(we)=0.5 v(xmirror.gate)=0.75 v(xmirror.xcore.input_drain)=1 v(xmirror.xcore.output_drain)=1 v(xmirror.xcore.cascode)=0.8

.tran 20n 700u 0 200n
.save v(we) i(vhold)

.control
set failed = 0
run

* levels before the step and after it has settled
let before = -1
let after = -1
let peak = -1
meas tran before avg i(vhold) from=150u to=200u
meas tran after avg i(vhold) from=600u to=700u
meas tran peak max i(vhold) from=200u to=700u
let step_size = after - before
if before < 0 or after < 0 or peak < 0 or abs(step_size/(0.05*before) - 1) > 0.05
  echo error: the output did not take a 5 % step so the run is unusable
  set failed = 1
end

* overshoot, and the time after which the output stays within 1 % of the step
let overshoot_pct = 100*(peak - after)/step_size
let deviation = abs(i(vhold) - after)/abs(step_size)
let last_out = -1
meas tran last_out when deviation=0.01 cross=last from=200u
if last_out < 0
  echo error: no settling time found
  set failed = 1
end
let settle_us = (last_out - 200u)*1e6

if $failed = 0
  print overshoot_pct
  print settle_us
else
  echo error: overshoot_pct and settle_us not printed
end
.endc
.end
