* imara-pulse held input stage, recovery of out after a step of I_S to 2 nA

.include lib/kit_typ.spice
.include ../analog/input_mirror.spice
.include ../analog/input_mirror_held.spice
.include lib/cell.spice

.param vdd=1.2 first=0 step=20m final=2n
.options abstol=1e-15 chgtol=1e-16
.tran 50u {step+300m} 0 50u

.include lib/vbn_reference.spice

Vsupply vdd 0 {vdd}
Vreference reference 0 {vdd}
Xreference vbn reference 0 vbn_reference
Vwe_src vwe_src 0 0.75
Rwe vwe_src vwe 1k

* The cell carries no current of its own, and I_S is drawn out of we through a meter. I_S sits at
* first until step and moves to final in 10 us.
Xcell we three_electrode_cell_tap is=0 cdl=1n rsol=1k gbw=1Meg
Vsensor we sensor 0
Isensor sensor 0 pwl(0 {first} {step} {first} {step+10u} {final} {step+300m} {final})
Xheld we vwe out vbn vdd 0 input_mirror_held

* out held at vref
Vhold out 0 0.60

.control
set wr_singlescale
set wr_vecnames
run
wrdata recovery.txt v(we) v(vwe) i(vhold) i(vsensor)
.endc
.end
