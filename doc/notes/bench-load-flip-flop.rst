Benches: four load flip-flops doubled the run time
==================================================

Symptom
  Loading each output with a whole sg13g2_dfrbp_1 made a 20-clock run take 13.9 s instead of 6.4 s.

Cause
  Each load flip-flop adds 34 transistors that ngspice evaluates at every step, although only its D input matters to the output it loads.

Fix
  The bench load is the flip-flop's D-input stage alone (``benches/lib/flop_input.spice``), the two transistors whose gates are the D pin in the kit netlist, sized as there, plus 20 fF.
