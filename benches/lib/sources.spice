* Steady supplies and references of the whole-circuit benches

* supplies, with current sense into the IP
Vsupply supply 0 {vdd}
Vmeas_vdd supply vdd_pin 0
Vbench_vdd vdd_bench 0 {vdd}

* reference current, a cascoded source of 100 GOhm from vdd
Iref_src supply iref_src {iref_value}
Rref_out supply iref_src 100G
Vmeas_iref iref_src iref_pin 0

* threshold and dump levels through 1 kOhm
Vref_src vref_src 0 0.60
Rref_src vref_src vref_pin 1k
Vdump_src dump_src 0 0.50
Vmeas_dump dump_src dump_mid 0
Rdump_src dump_mid vdump_pin 1k
