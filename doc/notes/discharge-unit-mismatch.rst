Discharge mirror: unit size against mismatch and transistor count
=================================================================

Symptom
  Unit 1 against the reference diode had a sigma of 1.74 % with five-device stacks of 0.5u/10u, which puts the low range near 5.5 % at 3 sigma against the ±4 % row. The same stack ran at g_m/I of 12.35 /V at the slow corner at 0 C, above the limit of 12 /V for mirror devices.

Cause
  The kit's threshold draw scales with 1/sqrt(W L) of each instance, and its width draw is 4 nm whatever the area, 0.8 % of a 0.5 um device. At a fixed W/L, which fixes g_m/I at 40 nA, the gate area grows only with the square of the stack length, so the sigma falls about as 1/N with the number N of stack devices, while every device adds 11 instances to the array.

Fix
  Every unit is a stack of nine 0.8u/10u devices (W/L 1/112, g_m/I 11.9 /V at slow and 0 C, 11.6 /V at typ, 9.9 /V at fast). Block runs of 30 seeds with an ideal follower loop gave these sigmas of one unit against the reference:

  ==========  ========  ============  ================  =====================
  stack       W         unit sigma    ten units sigma   array MOS (11 units)
  ==========  ========  ============  ================  =====================
  5 x 10 um   0.5 um    1.55 %        1.19 %            66
  6 x 10 um   0.6 um    1.27 %        1.02 %            77
  8 x 10 um   0.72 um   0.97 %        0.72 %            99
  9 x 10 um   0.8 um    0.87 %        0.67 %            110
  10 x 10 um  0.9 um    0.72 %        0.57 %            121
  ==========  ========  ============  ================  =====================

  Nine devices meet both mismatch rows with margin, while ten would cost 11 more instances of every whole-circuit run for about 0.35 % less at 3 sigma. The gate area per unit is 72 um², so each stack tunnels about 50 pA at typ and 180 pA at fast (0.56 and 1.9 nA on vbn in all), which the vbn follower supplies.
