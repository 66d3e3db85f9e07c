Input mirror: gate current of the mirror stacks
===============================================

Symptom
  The first input mirror, with the mirror gate tied to ``we`` through the input cascode, gave an output ratio of 0.972 at 0.5 nA, 0.990 at 10 nA and 0.993 at 100 nA at the typical corner, although both halves had equal drain voltages.

Cause
  The thin-oxide PMOS stacks of the mirror (360 um² each) tunnel about 8 pA of gate current at V_SG = 0.25 V and 230 pA at 0.5 V. With the gate on ``we``, that current is part of I_S, so the output copies I_S less the gate current of both stacks.

Fix
  The mirror gate is driven from a small PMOS follower whose gate is ``we``. The follower's source sits on the mirror gate, held by a diode-connected copy of I_S / 4, so the gate current of the stacks flows through the follower and only the follower's 4 um² gate loads ``we``. The level shift of the follower also keeps the input cascode saturated at 0.5 nA at the fast corner. The price is a lower ``we`` (about 0.12 V at slow, 100 nA), which the potentiostat must follow. The follower was later narrowed and its well moved to ``we``, which raised ``we`` at slow, 100 nA to 0.14 V (note on the working-electrode level).
