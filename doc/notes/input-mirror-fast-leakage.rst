Input mirror: ratio and off leakage at the fast corner
=====================================================

Symptom
  The first input mirror read an output ratio of 1.0136 at 0.5 nA with ``integ`` at 0.35 V (1.0093 at 0.75 V) at the fast corner, and 35.7 to 37.9 pA into ``integ`` at I_S = 0, against 0.5 % and the mirror's 30 pA share of the leakage budget. Both are block runs of the mirror alone with the cell at fast, 70 C, on the schematic.

Cause
  At 0.5 nA two tunnelling currents that scale with device width add to the output. The 1u/4u follower, with its gate on ``we`` and its drain near 0 V, tunnels 3.2 pA out of I_S, which the input stack then supplies on top, and the 2u/2u output cascode tunnels 3.0 pA from its gate into ``out``. At I_S = 0 ``we`` floats up to within 12 mV of vdd, the input stack drops into triode and the loop no longer sets the output current. The mirror gate then settles where the copy and the stacks' gate currents balance the follower's off current, and the saturated output stack, four times the copy's W/L, carries several times the current of the triode input stack.

Fix
  Both cascodes are 0.5u/0.5u, which keeps W/L at 1 for headroom. The follower is 0.2u/2u with its well on ``we``: narrow for less tunnelling, long for less off current, and the well on ``we`` gives back part of the level of ``we`` that the smaller W/L costs. The bias diodes went from W/L 1/60 to 1/86 so that the stack keeps its drain margin under the shorter cascode at 0.75 V, slow. The worst ratio error over 0.5 to 100 nA and 0.35 to 0.75 V is now +0.40 % at fast (0.5 nA, 0.35 V), within ±0.08 % at typ and slow, and the off leakage at fast is 27.5 to 28.2 pA. The drain margin at slow, 100 nA, 0.75 V is 33 mV on the output cascode and 30 mV on the stack, and the ratio there reads -0.07 %.

  A wider follower raises ``we`` but tunnels more out of I_S and leaks more. Block runs of the mirror with the final cascodes and bias (schematic, worst ratio error over 0.5 to 100 nA and 0.35 to 0.75 V, all at fast 0.5 nA, 0.35 V):

  .. list-table::
     :header-rows: 1

     * - follower
       - well on
       - lowest ``we``, slow, 100 nA
       - worst ratio error
       - off leakage, fast
     * - 0.2u/2u
       - its source
       - 0.068 V
       - +0.32 %
       - 29.1 pA
     * - 0.15u/2u
       - ``we``
       - 0.120 V
       - +0.34 %
       - 27.4 pA
     * - 0.2u/2u (chosen)
       - ``we``
       - 0.142 V
       - +0.41 %
       - 28.2 pA
     * - 0.3u/2u
       - ``we``
       - 0.165 V
       - +0.53 %
       - 29.6 pA
     * - 0.5u/2u
       - ``we``
       - 0.187 V
       - +0.78 %
       - 32.3 pA
