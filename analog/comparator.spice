* Continuous-time comparator with hysteresis
.subckt comparator inp inn out vbn en_hi vdd vss

* input pair
XMin_p sense_p inp tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak inversion, small gate charge
XMin_n sense_n inn tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decision loads
XMdiode_p sense_p sense_p vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small gate area for speed
XMdiode_n sense_n sense_n vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcross_p sense_p sense_n vdd vdd sg13_lv_pmos w=0.39u l=2u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u $ 1.3 x diode, 4 to 10 mV hysteresis
XMcross_n sense_n sense_p vdd vdd sg13_lv_pmos w=0.39u l=2u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u

* output stage
XMcopy_p stage sense_p vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ half the diode current
XMcopy_n mirror sense_n vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMmirror_in mirror mirror vss vss sg13_lv_nmos w=0.15u l=6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ narrow, no leakage at fast
XMmirror_out stage mirror vss vss sg13_lv_nmos w=0.15u l=6u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* inverters
XMinv1_n stage_b stage vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, limits crowbar on slow edges
XMinv1_p stage_b stage vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMinv2_n out stage_b vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ drives a flip-flop D input
XMinv2_p out stage_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* tail, one unit in the low range
Xunit_low tail vbn vss comparator_unit

* three more units in the high range
XMswitch tail en_hi boost vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xunit_high1 boost vbn vss comparator_unit
Xunit_high2 boost vbn vss comparator_unit
Xunit_high3 boost vbn vss comparator_unit

* wire loads
Cw_sense_p sense_p vss 2f
Cw_sense_n sense_n vss 2f
Cw_stage stage vss 2f
Cw_stage_b stage_b vss 1f
.ends comparator

* Comparator tail unit
* The tail needs no precision, so the unit is two narrow devices, not the five-device stack of a
* discharge unit. At the unit's vbn it carries 47 nA at typ, 37 nA at slow and 57 nA at fast, and
* it puts a sixth of the stack's gate area and tunnelling current on vbn.
.subckt comparator_unit drain gate source
XM1 drain gate n1 source sg13_lv_nmos w=0.2u l=10u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XM2 n1 gate source source sg13_lv_nmos w=0.2u l=10u ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends comparator_unit
