Whole-circuit benches: double clock edges from a repeated PWL source
====================================================================

Symptom
  A 412-clock run whose clock was one PWL period repeated with ``r=`` gave a measured clock period of 19.62 us instead of 20 us, and the measurement refused it. Near eight of the rising edges the source fell back to 0 V in the middle of the edge and rose again, so the flip-flops saw two edges.

Cause
  Not traced in ngspice's source. The double edges came at clocks 125 to 250 of the run and in the source's own voltage, not in the circuit, which points at the arithmetic of the repeated PWL period.

Fix
  The clock is built from ten pulse sources in series, each rising by vdd/10 over its own 1 ns. Pulse sources repeat exactly, the sum is the same 10 ns edge in ten linear steps, and each step's corners are breakpoints. A check of the source alone over 412 periods found every rising and falling crossing exactly one period apart at three levels.
