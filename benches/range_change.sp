* imara-pulse range change from low to high, first high-range packets

.include lib/kit_typ.spice
.include lib/cells.spice

* One low-range packet at 20 us, then the range enable and both steering
* pairs switch together at 60 us, as the flip-flops do when the first
* high-range clock discharges. Later packets come every fourth clock.
.param vdd=1.2 iref_value=40n edge=100p period=2u change=60u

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
Vrange range_src 0 pwl(0 0 {change} 0 {change + edge} {vdd})
Bsteer_a steer_a_src 0 v = v(dis_src)
Bsteer_a_b steer_a_b_src 0 v = {vdd} - v(dis_src)
Bsteer_b steer_b_src 0 v = v(dis_src) * v(range_src) / {vdd}
Bsteer_b_b steer_b_b_src 0 v = {vdd} - v(dis_src) * v(range_src) / {vdd}
Rsteer_a steer_a_src steer_a 1k
Rsteer_a_b steer_a_b_src steer_a_b 1k
Rsteer_b steer_b_src steer_b 1k
Rsteer_b_b steer_b_b_src steer_b_b 1k
Renable range_src en_hi 1k

* blocks, with the comparator tail as the other load on vbn
Xbias iref vbn vcn vdd 0 bias_distributor
Xdischarge integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd 0 iref discharge_mirror
Xcomparator integ vref decision vbn en_hi vdd 0 comparator
Cw_vbn vbn 0 15f
Cw_vcn vcn 0 5f

.options reltol=1e-4 abstol=1e-15 chgtol=1e-16
.tran 2n 120u 0 10n

.control
run
let drawn = -i(vhold)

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
print first_packet_error_pct second_packet_error_pct third_packet_error_pct last_packet_error_pct
.endc
.end
