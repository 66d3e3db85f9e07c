* imara-pulse zero-point leakage of the integration node, low range

.include lib/kit_typ.spice
.include lib/cells.spice
.include ../analog/imara_pulse.spice
.include lib/cell.spice
.include lib/sources.spice

.param is_sensor=0 iref_value=40n

* loop held in reset with the clock stopped, so both steering pairs sit on vdump
Vclk clk_pin 0 0
Vrst rst_pin 0 0
Vrange range_pin 0 0
Xcell we_pin three_electrode_cell is={is_sensor}
Xdut we_pin iref_pin vref_pin vdump_pin clk_pin range_pin rst_pin pulse dis rng rst_q_n vdd_pin 0 imara_pulse

* integ forced across the working window
Vforce xdut.integ 0 0.6

.control
dc vforce 0.35 0.75 0.01
let leak = abs(i(vforce))
meas dc worst_current max leak
let worst_pa = worst_current * 1e12
print worst_pa
.endc
.end
