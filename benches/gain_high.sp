* imara-pulse whole circuit, high range, 50 and 100 nA

.include lib/kit_typ.spice
.include lib/cells.spice
.include ../analog/imara_pulse.spice
.include lib/cell.spice
.include lib/flop_input.spice
.include lib/sources.spice
.include lib/surround.spice

.param is_sensor=50n range_select=1 fclk=500k iref_value=40n clocks=412 release={0.25/fclk}
.ic v(xdut.integ)=0.5
.options reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1
.tran 100n {clocks/fclk} 0 {0.0125/fclk}
.save v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* half scale
run
wrdata wave_50n.txt v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
destroy all

* full scale
alterparam is_sensor=100n
reset
run
wrdata wave_100n.txt v(clk_pin) v(pulse) v(dis) v(xdut.integ) i(vmeas_vdd) i(vmeas_dump) i(vmeas_iref) v(we_pin) v(xdut.decision) v(xdut.vbn)
.endc
.end
