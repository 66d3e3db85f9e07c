Model parameters: no operating point at zero input
==================================================

Symptom
  The first net-current deck of the model (``imara/blocks.py``) swept ``integ`` with I_S = 0 in both ranges. At the typical corner the sweep reported between -71 and +81 uA into ``integ``, changing sign from one 50 mV point to the next, while 0.25 nA gave 250 pA within 0.3 %.

Cause
  With no sensor current the input mirror's follower loop has no stable DC state, the same fault that keeps the leak bench's operating point from converging at the slow crossings. Each point of the sweep then starts Newton from the last one and settles on an arbitrary branch.

Fix
  The tables start at 0.1 nA (low range) and 1 nA (high range), below each range's lower end, and the model extrapolates the two least currents linearly to zero for the leakage at zero input. The zero-point leakage itself stays the leak bench's row.
