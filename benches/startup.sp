* imara-pulse start-up from a cold supply, low range, 10 nA

.include lib/kit_typ.spice
.include lib/cells.spice
.include ../analog/imara_pulse.spice
.include lib/cell.spice
.include lib/flop_input.spice
.include lib/surround.spice

.param is_sensor=10n range_select=0 fclk=50k iref_value=40n clocks=160 ramp=10u release=12u

* supplies and references ramp together from 0 V
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Vmeas_vdd supply vdd_pin 0
Vbench_vdd vdd_bench 0 pwl(0 0 {ramp} {vdd})
Iref_src supply iref_src pwl(0 0 {ramp} {iref_value})
Rref_out supply iref_src 100G
Vmeas_iref iref_src iref_pin 0
Vref_src vref_src 0 pwl(0 0 {ramp} 0.60)
Rref_src vref_src vref_pin 1k
Vdump_src dump_src 0 pwl(0 0 {ramp} 0.50)
Vmeas_dump dump_src dump_mid 0
Rdump_src dump_mid vdump_pin 1k

.options reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1
.tran 100n {clocks/fclk} 0 {0.0125/fclk} uic
.save v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata wave_10n.txt v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
.endc
.end
