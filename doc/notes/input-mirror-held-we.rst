Input mirror: holding we at a pin level
=======================================

Symptom
  The second input stage must hold ``we`` within ±10 mV of a pin ``vwe`` (0.75 V) from 0.5 to 100 nA at every corner, with an amplifier that drives the mirror gate through a buffer. Three forms were tried on the schematic of the input mirror alone, in block decks that are not committed (mirror with ``integ`` held at 0.35 and 0.75 V, ``we`` driven by a current source or by the cell, loop gain by Middlebrook's double injection at ``we``). Each kept the present follower as the buffer and moved its gate from ``we`` to a node y that the amplifier sets.

  - A symmetric OTA on a 10 nA tail from vbn drove y, and 10 pF from ``we`` to y carried the loop's fast path. At typ ``we`` held within 0.6 mV from 0.5 to 100 nA, but at 0.5 nA the loop oscillated: a 5 % step of I_S grew into a relaxation cycle of 17 ms period in a transient.
  - A five-transistor amplifier drove y through an NMOS level shifter and a pseudo-resistor. Its output reached neither end of the range that y needs, and ``we`` missed ``vwe`` by up to 0.3 V at typ.
  - A symmetric OTA with rail-to-rail output drove y through a pseudo-resistor. ``we`` held within 3.8 mV at typ and 1.9 mV at fast, but at slow the follower's gate has to go below the amplifier's reach at 100 nA, and with the follower's well on y the forward-biased source-well junction drives a current through the pseudo-resistor that moves y by tenths of a volt.

Cause
  Four constraints meet in this stage.

  - Level. The follower sets ``we`` = gate - V_SG. The mirror gate runs from about 0.5 V (slow, 100 nA) to 1.2 V (fast, no input), so with ``we`` at 0.75 V the follower's gate must move from about 0.14 to 1.1 V, which only an output stage that swings close to both rails covers. A follower with its well on its source leaves y near 0.08 V at slow, 100 nA, below the amplifier's reach.
  - Speed. The loop crosses over at a few hundred rad/s at 0.5 nA, where the mirror's transconductance is about 15 nS, and the amplifier that holds the DC level acts on the same node. Its transconductance must stay below about 2 nS there (see Fix). The first form had about 36 nS, estimated from its output currents.
  - Leakage. At ff, 70 C the kit's lv NMOS carries 0.2 nA at V_GS = 0 and V_DS = 0.6 V as a stack of five 0.15u/10u devices and 1.0 nA as one (5 pA and 26 pA at tt, 27 C), where a 0.15u/10u PMOS carries 3.3 pA. A plain NMOS mirror of the amplifier therefore cannot run much below 2 nA at the fast corner without its diode sitting near its own off current, while the transconductance limit asks for output currents near 100 pA.
  - Cell. With the potentiostat referred to ``we``, the cell's admittance at ``we`` below the potentiostat's bandwidth is about s² Cdl / (2 pi gbw), a conductance of -w² Cdl / (2 pi gbw). The loop's crossover must then stay below about 2 pi gbw C_we / Cdl, where C_we is the capacitance on ``we``, or the margin goes. ``make stability-cells`` measures what this does to the present stage (``doc/stability_cells.rst``).

Fix
  Not complete. The present input stage, its rows and its bench cell stay as they are, and the held stage stands in ``signoff/pending`` (row held_input_stage), with the cell range in row input_loop_cells.

  The loop analysis shows why the integrator must be so weak. Across the loop's band the amplifier's output current can only flow through the coupling capacitor into ``we``, so it acts there as a negative conductance of its transconductance g_a. With K the proportional gain from ``we`` to the mirror gate (about 0.5), C_b the bridge and C_i the coupling capacitor, the damping term is g_m K - g_a (1 + K C_b / C_i). At 0.5 nA g_m K is about 7.5 nS, so g_a must stay below about 2 nS, and a larger C_i does not help.

  The best candidate so far keeps the mirror, its cascodes and their bias, the copy diode, the 7 pF bridge and the 3 pF hold, moves the follower's gate to y with its well on y (2u/1u), couples y to ``we`` with 15 pF, and drives y from an amplifier whose outputs run near 100 pA: an NMOS pair (1u/4u) on a vbn tail of about 3.75 nA (0.15u/180u), PMOS loads of four 16u/10u in series, push and pull mirrors of 0.3u against 16u, and a pull mirror whose reference takes its gate through an NMOS follower so that it stays saturated at the fast corner. In block decks of the input mirror alone (schematic, ideal capacitors, not committed) it holds ``we`` within 0.6 mV at typ and 0.2 mV at slow from 0.5 to 100 nA at both ends of the window, copies I_S within 0.09 %, adds about 14 nA, and keeps at least 69 degrees unloaded at every corner and current. It misses two goals:

  - At fast ``we`` sits 11 to 16 mV above ``vwe``, because the pull mirror runs near the fast corner's NMOS off current. With the pull mirror's reference and output stacks twice as long (four stacks of nine 0.15u/10u each) the same decks give 8.0 mV at fast, 0.54 mV at typ and 0.14 mV at slow, with unloaded margins of 69.1 to 98.6 degrees. The amplifier then holds 118 MOS, which would add about a third to the IP's 316 and to the time of every whole-circuit run. With the original stacks and the sources of the pull mirror's two bottom stacks raised instead by one PMOS diode to vss (1u/1u, source and well on the raised node), so that their gates can sit below their sources at fast, the same decks give 0.52 mV at typ, 6.8 mV at slow and 9.0 mV at fast, with unloaded margins of 69.5 to 98.6 degrees and one device added. The slow and fast figures leave little room, and at slow the pull output runs near the bottom of its headroom at 100 nA, so the size of that diode is the next thing to set.
  - With the referred potentiostat only Cdl = 0.1 nF at 1 MHz reaches 45 degrees at typ (51 degrees). The loop crosses over near 21 kHz at 100 nA, too high for larger electrodes, so more capacitance on ``we`` with a smaller K is the direction for the cell.

  The candidate's amplifier, as simulated (the rest of the mirror as described above, with ``Ci sense y 15p`` and the follower ``XMshift copy y gate y sg13_lv_pmos w=2u l=1u``):

  .. code-block:: spice

     * NMOS stack, nine 0.15u/10u
     .subckt nstack9 d g s
     XM1 d g n1 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM2 n1 g n2 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM3 n2 g n3 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM4 n3 g n4 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM5 n4 g n5 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM6 n5 g n6 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM7 n6 g n7 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM8 n7 g n8 s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     XM9 n8 g s s sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
     .ends nstack9

     * PMOS stack, four w/10u
     .subckt pstack4 d g s w=1u
     XM1 n1 g s s sg13_lv_pmos w={w} l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
     XM2 n2 g n1 s sg13_lv_pmos w={w} l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
     XM3 n3 g n2 s sg13_lv_pmos w={w} l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
     XM4 d g n3 s sg13_lv_pmos w={w} l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
     .ends pstack4

     * amplifier on a 3.75 nA vbn tail
     .subckt input_amp we vwe y vbn vdd vss
     Xt1 tail vbn tm nstack9
     Xt2 tm vbn vss nstack9
     XM1 bl we tail vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
     XM2 br vwe tail vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
     Xll bl bl vdd pstack4 w=16u
     Xlr br br vdd pstack4 w=16u
     Xpa y bl vdd pstack4 w=0.3u
     Xta t br vdd pstack4 w=0.3u
     * pull mirror: its reference's gate is taken from its drain through an NMOS follower on a vbn sink,
     * so that the reference stays saturated where the fast corner needs V_GS near zero for 70 pA
     Xsd t g sm nstack9
     Xsd2 sm g vss nstack9
     XMfol vdd t g vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
     Xfs g vbn vss nstack9
     Xss y g ym nstack9
     Xss2 ym g vss nstack9
     .ends input_amp

  Other forms were dropped: splitting each input device between the two branches, or mixing the two branch currents at the output, lowers g_a but leaves 23 to 65 mV of offset; a MOS capacitor from ``we`` to y would copy its gate current into ``out``; and a lag in place of an integrator needs a time constant near 0.4 s.
