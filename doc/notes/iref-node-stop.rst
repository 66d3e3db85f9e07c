Whole-circuit runs: transients stop at the iref node
====================================================

Symptom
  Some whole-circuit transients stop with "timestep too small, trouble with node iref_src", always at a clock edge or at the comparator's trip. In the sign-off run of the first circuit the low-range gain runs stopped at the typical corner at 7.93 ms (5 nA) and 8.05 ms (10 nA), and at the slow corner at 0.55 ms (10 nA). The 100 nA high-range run stopped at the slow corner at 0.23 ms. With the logic trimmed to fewer buffers, the slow low-range 10 nA run stopped at 130 us (the rising edge of clock 7) every time it was run with a largest step of T/80.

Cause
  The node named is only the first node in netlist order that holds a NaN. The kit's MOS models are PSP103 compiled to OSDI, and ngspice evaluates OSDI devices at the previous Newton iterate, also on the first iteration after a rejected step. When one Newton solve diverges through a regenerative event (the flip-flops just after a clock edge, or the comparator's decision pair), the iterate that it leaves is NaN, every retry evaluates the transistors at NaN, and the step is cut until it falls below the minimum. PSP103 has no voltage limiting, so nothing bounds the diverging update. Which event diverges depends on the whole history of time steps, so the same circuit stops or runs through with a small change of largest step, tolerance or load.

Fix
  The decks use ``reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1`` with trapezoidal integration, a largest step of T/80, and clock edges built from ten 1 ns steps, whose corners are breakpoints that keep the first step of every edge small. In 40-clock scratch runs at the slow corner (low range, 10 nA), a single linear edge (PULSE) stopped the first circuit at clock 11 and the trimmed circuit at clock 2. With the step-built edge, scratch runs of 412 clocks at slow (low range 10 nA, high range 100 nA) and fast (low range 5 nA) ran through at T/80. Because a stop can still come at any edge, the whole-circuit command (``imara.whole``) simulates a stopped point again with a largest step of T/100 and then T/125, and prints a note for every stop and every retry. A point that stops three times fails its bench.
