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
  9 x 10 um   0.81 um   0.87 %        0.67 %            110
  10 x 10 um  0.9 um    0.72 %        0.57 %            121
  ==========  ========  ============  ================  =====================

  Nine devices meet both mismatch rows, and the array with its switches and the bias distributor hold 121 MOS. The gain_mismatch bench over its 20 seeds at typ gives these figures (mean plus and minus 3 sigma, worst side):

  ===================================  ==========  ===========
  netlist                              low range   high range
  ===================================  ==========  ===========
  with the first input mirror          2.46 %      2.50 %
  with the compensated input mirror    3.45 %      1.56 %
  ===================================  ==========  ===========

  The two lines differ mostly by the draws, because a change of the device count ahead of the discharge mirror in netlist order gives every device a new draw. The block sigmas (packet 0.88 %, input mirror 0.44 %, quantisation about 0.2 %) put the low range near 3.0 % on average, so the 20 seeds can read up to about 3.5 %. Ten devices a stack (0.9u/10u) would bring that to about 2.6 % for 11 more MOS, but the range switch can then sit only four or three devices from the top, which gives a first high-range packet of -10 % or +8 % instead of +2 %. The gate area per unit is 72 um², so each stack tunnels about 50 pA at typ and 180 pA at fast (0.56 and 1.9 nA on vbn in all), which the vbn follower supplies.
