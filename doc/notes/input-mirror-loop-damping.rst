Input mirror: poorly damped loop from we to the mirror gate
===========================================================

Symptom
  With the first input mirror a 5 % current step at ``we`` (``benches/step_input.sp``, fast, 100 nA, ``we`` unloaded by the cell) overshot by 182 % and rang. The loop gain (``benches/stability_input.sp`` on a split copy of that mirror) gave phase margins of -4 to -6 degrees at 0.5 nA with the cell and its 100 kHz potentiostat at every corner, and 2 to 19 degrees unloaded at fast from 0.5 to 10 nA. All figures are from the schematic.

Cause
  ``we`` is the integrating node of the loop, with about 50 fF, while the mirror gate carries the gates of both 360 um² stacks, 2 pF at 0.5 nA and 6 pF at 100 nA, driven only through the follower and the I_S / 4 copy. That gate pole sat far below the crossover of the unloaded loop. With the cell attached the crossover fell into the band below 1.6 kHz where the lagging potentiostat adds phase of its own (see "Bench cell: a slower potentiostat is a harder load").

Fix
  A 7 pF cap_cmim bridges the follower from ``we`` to the mirror gate and a 3 pF cap_cmim holds ``we`` to vdd, both as 1 pF plates like the integration capacitor. The bridge against the mirror gates cancels the gate pole at every current, because both the follower's and the copy's conductance scale with I_S, and the 10 pF on ``we`` keeps the cell's phase small at the crossover. The worst margin over 0.5, 2, 5, 10 and 100 nA and both loads is now 61.2 degrees at typ, 63.7 at slow and 58.1 at fast (stability bench, worst at 5 nA with the cell), and the step at fast, 100 nA overshoots 4.0 % and stays within 1 % of its final value 51 us after the step. The crossover moves down to 0.3 kHz at 0.5 nA and 18 kHz at 100 nA, unloaded.
