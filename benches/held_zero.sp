* imara-pulse held input stage, we at I_S = 0 over a 2 s transient

.include lib/kit_typ.spice
.include ../analog/input_mirror.spice
.include ../analog/input_mirror_held.spice
.include lib/cell.spice

.param vdd=1.2 cell=0
.options abstol=1e-15 chgtol=1e-16
.tran 500u 2 0 500u

.include lib/vbn_reference.spice

Vsupply vdd 0 {vdd}
Vreference reference 0 {vdd}
Xreference vbn reference 0 vbn_reference
Vwe_src vwe_src 0 0.75
Rwe vwe_src vwe 1k

* nothing on we but the block, or with cell=1 the bench cell carrying no current of its own
.if (cell == 1)
Xcell we three_electrode_cell_tap is=0 cdl=1n rsol=1k gbw=1Meg
.endif
Xheld we vwe out vbn vdd 0 input_mirror_held

* out held at vref
Vhold out 0 0.60

.control
set wr_singlescale
set wr_vecnames
run
wrdata zero.txt v(we) v(vwe) i(vhold)
.endc
.end
