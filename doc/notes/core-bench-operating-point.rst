Core benches: operating point on the wrong branch
=================================================

Symptom
  Once the block benches held the drawn core, the range_change bench at the slow corner read a low-range packet of -105 % and a first high-range packet of -6.2 %, and one of the 20 samples of gain_mismatch was refused with "Dynamic gmin stepping failed".

Cause
  With the input mirror and the discharge mirror in one cell, every core bench also solves the input loop. At ss and 1.08 V the operating-point search failed in gmin and source stepping, and the transient op then ended with ``we`` at -1.67 V, the mirror gate at -0.79 V and the bias lines near zero. The transient started from that state, and the bias took the first 50 us to recover. In the mismatch sample, gmin stepping failed but source stepping found the right point, and the command refused every log line that reported a failed step.

Fix
  The core benches start Newton near the working point with nodesets that follow the supply (``we`` at vdd - 0.6 V, the mirror gate at vdd - 0.5 V, vbn, vcn and iref at their typical levels), and range_change refuses a run whose low-range packet is more than 5 % off. The mismatch command accepts a failed gmin step when a later method of ngspice completes the operating point, and refuses a mirror current more than 20 % from I_S, which only the wrong branch gives. The same nodesets did not mend the leak bench at the slow-process crossings or the stability bench at ss, 1.32 V and 0 C (see the crossings record).
