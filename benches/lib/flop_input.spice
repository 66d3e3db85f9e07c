* Flip-flop D-input load

* The D pin of sg13g2_dfrbp_1 sees only the gates of its clocked input inverter (XN0 and XP1 of the
* kit netlist). This copy of that stage loads a bench output exactly as a flip-flop does, without the
* 32 other transistors that would only slow the whole-circuit runs.
.subckt flop_input d vdd vss
XN0 db d vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
XP1 db d vdd vdd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends flop_input
