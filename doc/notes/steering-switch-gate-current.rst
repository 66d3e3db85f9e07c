Discharge mirror: gate current of the steering switches
=======================================================

Symptom
  With W = 0.3 um, L = 0.5 um steering switches, the low-range I_B read 0.4 % low at ``integ`` = 0.35 V at the fast corner.

Cause
  The conducting switch, at V_GS of about 1 V, tunnels about 145 pA from its gate into the common node. That current is not drawn from ``integ``.

Fix
  Minimum-size switches (0.15/0.13 um on pair A, 0.3/0.13 um on pair B) bring the gate current to about 1 pA.
