* loop-gain deck that sets its own supply for runs by hand

.include lib/kit_typ.spice
.include lib/cells.spice

.param vdd=1.2

Vsupply vdd 0 {vdd}
Rload vdd 0 1Meg

.control
op
.endc
.end
