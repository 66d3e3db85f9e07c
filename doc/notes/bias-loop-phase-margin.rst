Bias distributor: phase margin with the larger units
====================================================

Symptom
  With the reference unit and the ten units at 0.8u/90u, the loop from iref through the followers, vbn and vcn back to iref had 19 to 32 degrees of phase margin (loop gain at DC bias, both ranges, three corners), and a 1 % step of iref overshot by 33 to 40 % in the first circuit.

Cause
  The iref node integrates the reference unit's current (g_m about 0.46 uS), and the vbn follower, at 31 to 62 nA, drives the gates of eleven stacks (about 8 pF). The follower's pole then lies close to the crossover, and the 0.6 pF bridge alone does not move it far enough.

Fix
  A 2.4 pF cap_cmim from iref to vss makes the iref node the dominant pole, the 0.6 pF bridge stays, and the follower sink is doubled to 0.3u/10u devices (64 to 88 nA), which moves the follower's pole further out. ``benches/stability_bias.sp`` gives 74.0 degrees at typ, 74.4 at slow and 73.6 at fast (worst of both ranges), with the crossover near 15.5 kHz, and a 1 % iref step now overshoots by 0.2 % or less. With the hold capacitor and the first sink the margin was 64.7 to 67.8 degrees. A bridge of 5.4 pF alone reached 63 degrees but takes more area, and a 1.6 pF bridge alone gave 43 degrees at fast in the high range.
