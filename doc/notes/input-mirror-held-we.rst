Input mirror: holding we at a pin level
=======================================

Symptom
  The second input stage must hold ``we`` within ±10 mV of a pin ``vwe`` (0.75 V) from 0.5 to 100 nA at every corner, with an amplifier that drives the mirror gate through a buffer. Three forms were tried on the schematic of the input mirror alone, in block decks that are not committed (mirror with ``integ`` held at 0.35 and 0.75 V, ``we`` driven by a current source or by the cell, loop gain by Middlebrook's double injection at ``we``). Each kept the present follower as the buffer and moved its gate from ``we`` to a node y that the amplifier sets.

  - A symmetric OTA on a 10 nA tail from vbn drove y, and 10 pF from ``we`` to y carried the loop's fast path. At typ ``we`` held within 0.6 mV from 0.5 to 100 nA, but at 0.5 nA the loop oscillated: a 5 % step of I_S grew into a relaxation cycle of 17 ms period in a transient.
  - A five-transistor amplifier drove y through an NMOS level shifter and a pseudo-resistor. Its output reached neither end of the range that y needs, and ``we`` missed ``vwe`` by up to 0.3 V at typ.
  - A symmetric OTA with rail-to-rail output drove y through a pseudo-resistor. ``we`` held within 3.8 mV at typ and 1.9 mV at fast, but at slow the follower's gate has to go below the amplifier's reach at 100 nA, and with the follower's well on y the forward-biased source-well junction drives a current through the pseudo-resistor that moves y by tenths of a volt.

Cause
  Four constraints meet in this stage.

  - Level. The follower sets ``we`` = gate - V_SG. The mirror gate runs from about 0.5 V (slow, 100 nA) to 1.2 V (fast, no input), so with ``we`` at 0.75 V the follower's gate must move from about 0.14 to 1.1 V, which only an output stage that swings close to both rails covers. A follower with its well on its source needs y below 0 V at slow, 100 nA.
  - Speed. The loop crosses over at a few hundred rad/s at 0.5 nA, where the mirror's transconductance is about 15 nS. The path that holds the DC level must act about ten times slower than that, so its transconductance over its capacitance must be near 50 rad/s, 1 to 5 nS on 10 to 50 pF. The first form had about 36 nS on 10 pF, estimated from its output currents.
  - Leakage. At ff, 70 C the kit's lv NMOS carries 0.2 nA at V_GS = 0 and V_DS = 0.6 V as a stack of five 0.15u/10u devices and 1.0 nA as one (5 pA and 26 pA at tt, 27 C), where a 0.15u/10u PMOS carries 3.3 pA. No NMOS mirror or sink of the amplifier can therefore run much below 2 nA at the fast corner without sitting near its own off current, which puts the amplifier's transconductance at 60 nS or more.
  - Cell. With the potentiostat referred to ``we``, the cell's admittance at ``we`` below the potentiostat's bandwidth is about s² Cdl / (2 pi gbw), a conductance of -w² Cdl / (2 pi gbw). The loop's crossover must then stay below about 2 pi gbw C_we / Cdl, where C_we is the capacitance on ``we``, or the margin goes. ``make stability-cells`` measures what this does to the present stage (``doc/stability_cells.rst``).

Fix
  Not complete. The present input stage, its rows and its bench cell stay as they are, and the held stage stands in ``signoff/pending`` (row held_input_stage), with the cell range in row input_loop_cells.

  The loop analysis shows why the integrator must be so weak. Across the loop's band the amplifier's output current can only flow through the coupling capacitor into ``we``, so it acts there as a negative conductance of its transconductance g_a. With K the proportional gain from ``we`` to the mirror gate (about 0.5), C_b the bridge and C_i the coupling capacitor, the damping term is g_m K - g_a (1 + K C_b / C_i). At 0.5 nA g_m K is about 7.5 nS, so g_a must stay below about 2 nS, and a larger C_i does not help.

  The best candidate so far keeps the mirror, its cascodes and their bias, the copy diode, the 7 pF bridge and the 3 pF hold, moves the follower's gate to y with its well on y (2u/1u), couples y to ``we`` with 15 pF, and drives y from an amplifier whose outputs run near 100 pA: an NMOS pair (1u/4u) on a vbn tail of about 3.75 nA (0.15u/180u), PMOS loads of four 16u/10u in series, push and pull mirrors of 0.3u against 16u, and a pull mirror whose reference takes its gate through an NMOS follower so that it stays saturated at the fast corner. In block decks of the input mirror alone (schematic, ideal capacitors, not committed) it holds ``we`` within 0.6 mV at typ and 0.2 mV at slow from 0.5 to 100 nA at both ends of the window, copies I_S within 0.09 %, adds about 14 nA, and keeps at least 69 degrees unloaded at every corner and current. It misses two goals:

  - At fast ``we`` sits 11 to 16 mV above ``vwe``, because the pull mirror runs at the fast corner's NMOS off current and its narrow devices track the wide loads poorly. Building the tail and the output ratios from 0.8u units that track vbn, with the pull reference well above its off current, is the next step.
  - With the referred potentiostat only Cdl = 0.1 nF at 1 MHz reaches 45 degrees at typ (51 degrees). The loop crosses over near 21 kHz at 100 nA, too high for larger electrodes, so more capacitance on ``we`` with a smaller K is the direction for the cell.

  Other forms were dropped: splitting each input device between the two branches, or mixing the two branch currents at the output, lowers g_a but leaves 23 to 65 mV of offset; a MOS capacitor from ``we`` to y would copy its gate current into ``out``; and a lag in place of an integrator needs a time constant near 0.4 s.
