* imara-pulse range change from low to high, first high-range packets

.include lib/kit_typ.spice
.include lib/cells.spice
.include lib/cell.spice

* One low-range packet from 20 to 40 us. The range enable rises at 40 us and pair B first
* steers at 60 us, one low-range clock later, as the top's second range flip-flop does when
* the clock changes to 500 kHz after that edge. Later packets come every fourth clock. A second
* run with an advance of one high-range clock shows a clock that changes at once.
.param vdd=1.2 iref_value=40n edge=100p period=2u change=60u advance=20u

* supply and references
Vsupply vdd 0 {vdd}
Iref_src vdd iref {iref_value}
Rref_out vdd iref 100G
Vhold integ 0 0.60
Vdump_src dump_src 0 0.50
Rdump dump_src vdump 1k
Vref_src vref_src 0 0.60
Rref vref_src vref 1k

* steering and range enable, with the edges of kit cells
Vdis dis_src 0 pwl(0 0 20u 0 {20u + edge} {vdd} 40u {vdd} {40u + edge} 0
+ {change} 0 {change + edge} {vdd} {change + period} {vdd} {change + period + edge} 0
+ {change + 4*period} 0 {change + 4*period + edge} {vdd} {change + 5*period} {vdd} {change + 5*period + edge} 0
+ {change + 8*period} 0 {change + 8*period + edge} {vdd} {change + 9*period} {vdd} {change + 9*period + edge} 0
+ {change + 12*period} 0 {change + 12*period + edge} {vdd} {change + 13*period} {vdd} {change + 13*period + edge} 0
+ {change + 16*period} 0 {change + 16*period + edge} {vdd} {change + 17*period} {vdd} {change + 17*period + edge} 0
+ {change + 24*period} 0 {change + 24*period + edge} {vdd} {change + 25*period} {vdd} {change + 25*period + edge} 0)
Vrange range_src 0 pwl(0 0 {change - advance} 0 {change - advance + edge} {vdd})
Vpair pair_src 0 pwl(0 0 {change} 0 {change + edge} {vdd})
Bsteer_a steer_a_src 0 v = v(dis_src)
Bsteer_a_b steer_a_b_src 0 v = {vdd} - v(dis_src)
Bsteer_b steer_b_src 0 v = v(dis_src) * v(pair_src) / {vdd}
Bsteer_b_b steer_b_b_src 0 v = {vdd} - v(dis_src) * v(pair_src) / {vdd}
Rsteer_a steer_a_src steer_a 1k
Rsteer_a_b steer_a_b_src steer_a_b 1k
Rsteer_b steer_b_src steer_b 1k
Rsteer_b_b steer_b_b_src steer_b_b 1k
Renable range_src en_hi 1k

* blocks, with the comparator tail as the other load on vbn and the least sensor current
Xcell we three_electrode_cell is=0.5n
Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd 0 core
Xbias iref vbn vcn vdd 0 bias_distributor
Xcomparator integ vref decision vbn en_hi vdd 0 comparator
Cw_vbn vbn 0 15f
Cw_vcn vcn 0 5f

* Start Newton near the working point: from zero the input mirror's operating point lands with
* we below vss, and its output then adds a current of tens of nA to the packets.
.nodeset v(we)={vdd-0.6} v(xcore.xmirror.gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75

.options reltol=1e-4 abstol=1e-15 chgtol=1e-16
.tran 2n 120u 0 10n

.control
run

* packets less the sensor current, taken from the quiet stretch before the change
let total = -i(vhold)
meas tran sensor_current avg total from=45u to=58u
let drawn = total - sensor_current

* packet charges, each from just before its edge to just after the next
meas tran low_charge integ drawn from=19.98u to=40.2u
meas tran first_charge integ drawn from=59.98u to=62.2u
meas tran second_charge integ drawn from=67.98u to=70.2u
meas tran third_charge integ drawn from=75.98u to=78.2u
meas tran last_charge integ drawn from=107.98u to=110.2u
let low_packet_error_pct = (low_charge / 0.8p - 1) * 100
let first_packet_error_pct = (first_charge / 0.8p - 1) * 100
let second_packet_error_pct = (second_charge / 0.8p - 1) * 100
let third_packet_error_pct = (third_charge / 0.8p - 1) * 100
let last_packet_error_pct = (last_charge / 0.8p - 1) * 100
print low_packet_error_pct

* A low-range packet far from 0.8 pC means the bias had not settled before the change.
if abs(low_packet_error_pct) < 5
  print first_packet_error_pct second_packet_error_pct third_packet_error_pct last_packet_error_pct
else
  echo error: the low-range packet is off by more than 5 %, so the bias was not settled
end

* clock changed at once, so the enable leads pair B by one high-range clock
alterparam advance=2u
reset
tran 2n 120u 0 10n
let total = -i(vhold)
meas tran quick_sensor_current avg total from=45u to=58u
let drawn = total - quick_sensor_current
meas tran quick_first_charge integ drawn from=59.98u to=62.2u
let quick_first_packet_error_pct = (quick_first_charge / 0.8p - 1) * 100
print quick_first_packet_error_pct
.endc
.end
