* imara-pulse drawn core
.subckt core we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd vss

* input mirror onto the integration node
Xmirror we integ vdd vss input_mirror

* reference unit and discharge units in one array
Xdischarge integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi vdd vss iref discharge_mirror

* integration capacitor
Xcap integ vss integ_cap

.ends core
