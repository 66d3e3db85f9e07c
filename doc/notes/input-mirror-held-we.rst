Input mirror: holding we at a pin level
=======================================

Symptom
  The second input stage must hold ``we`` within ±10 mV of a pin ``vwe`` (0.75 V) from 0 to 100 nA at every corner, with an amplifier that drives the mirror gate through a buffer, and its loop must stay damped with a potentiostat referred to ``we``. The first forms were tried on the schematic of the input mirror alone, in block decks that are not committed. Each kept the present follower as the buffer and moved its gate from ``we`` to a node y that the amplifier sets.

  - A symmetric OTA on a 10 nA tail from vbn drove y, and 10 pF from ``we`` to y carried the loop's fast path. At typ ``we`` held within 0.6 mV from 0.5 to 100 nA, but at 0.5 nA the loop oscillated: a 5 % step of I_S grew into a relaxation cycle of 17 ms period in a transient.
  - A five-transistor amplifier drove y through an NMOS level shifter and a pseudo-resistor. Its output reached neither end of the range that y needs, and ``we`` missed ``vwe`` by up to 0.3 V at typ.
  - A symmetric OTA with rail-to-rail output drove y through a pseudo-resistor. ``we`` held within 3.8 mV at typ and 1.9 mV at fast, but at slow the follower's gate has to go below the amplifier's reach at 100 nA, and with the follower's well on y the forward-biased source-well junction drives a current through the pseudo-resistor that moves y by tenths of a volt.
  - A symmetric OTA whose outputs run near 100 pA through 1:53 mirrors, with its pull mirror on long NMOS stacks, held ``we`` within 0.6 mV at typ and 0.2 mV at slow but 11 to 16 mV above ``vwe`` at fast. Stacks long enough to mend the fast corner took the amplifier to 118 MOS.

Cause
  Four constraints meet in this stage.

  - Level. The follower sets the mirror gate at its own gate plus V_SG. The mirror gate runs from about 0.5 V (slow, 100 nA) to 1.2 V (fast, no input), so with ``we`` at 0.75 V the follower's gate must move from about 0.2 to 1.1 V, which only an output stage that swings close to both rails covers.
  - Speed. The loop crosses over at a few hundred rad/s at 0.5 nA, where the mirror's transconductance is about 15 nS, and the amplifier that holds the DC level acts on the same node. Its transconductance must stay near 1 nS. With a subthreshold input pair that means output currents near 100 pA.
  - Leakage. At ff, 70 C the kit's lv NMOS carries 0.2 nA at V_GS = 0 and V_DS = 0.6 V as a stack of five 0.15u/10u devices and 1.0 nA as one (5 pA and 26 pA at tt, 27 C), where a 0.15u/10u PMOS carries 3.3 pA. An NMOS mirror at 100 pA therefore cannot work from V_GS of zero and up at the fast corner.
  - Cell. With the potentiostat referred to ``we``, the cell's admittance at ``we`` below the potentiostat's bandwidth is about s² Cdl / (2 pi gbw). Together with the capacitance C_we on ``we`` this puts a pole in the input loop at 2 pi gbw C_we / Cdl, and the loop must cross over below it. A larger C_we moves the pole up and the crossover down, so the margin grows with C_we squared. At I_S = 0 nothing draws the mirror's off current out of ``we`` either, so without a sink ``we`` rises toward the supply.

Fix
  The held stage is ``analog/input_mirror_held.spice`` (subckt ``input_mirror_held we vwe out vbn vdd vss``). It is a block of its own, not yet in the converter: the core, its layout and every sign-off bench still hold the present input stage, and the held stage stands in ``signoff/pending`` (rows held_input_stage and input_loop_cells).

  - The amplifier is a symmetric OTA with an NMOS pair (1u/4u) on a tail of 3.75 nA from vbn (two stacks of nine 0.15u/10u), PMOS loads of two 16u/10u and outputs of two 0.15u/10u, so its outputs run near 20 to 150 pA and its transconductance near 1 nS. With a tail of 7.5 nA and a hold capacitor of 20 pF the unloaded margin at fast, 0.5 nA was 41 degrees in the scratch block decks.
  - The pull mirror's sources sit on a 0.15u/10u PMOS diode (0.17 V at fast, 0.31 V at slow), and its gates follow its input through a 0.15u/10u NMOS follower biased by the off current of a 10u/0.5u NMOS. The follower's shift then grows at the corners where the NMOS leak, and at fast the mirror's gates sit below its sources.
  - The amplifier's output z is coupled to ``we`` by 30 pF and drives the mirror-gate follower (1u/2u PMOS, well on its gate) through an NMOS source follower (1u/1u, biased by a copy of I_S/4). The NMOS follower keeps z above the pull mirror's sources at slow, 100 nA.
  - A 5u/0.5u PMOS held off at the mirror gate biases the follower at fast and low current, where the amplifier's output otherwise runs into the supply.
  - A bleed of eight times the amplifier's output current at balance leaves ``we``, so that at zero input the mirror's transconductance stays above the amplifier's and the loop stays damped. It is copied from both amplifier branches, so it follows the tail and not the amplifier's output, through an NMOS mirror on a raised source like the pull mirror's. A matched bleed leaves the output stack, and cascodes with their gates on ``we`` give both bleed devices the same drain voltage. A first form, two PMOS held off, gave an operating point at zero input but left the loop undamped at typ and slow, where their current is a few pA: in 2 s transients ``we`` swung from -52 to +93 mV about ``vwe`` at typ and sat 45 to 51 mV above it at slow. A bleed copied from the pull mirror alone left typ swinging, because the pull current falls to nothing while the amplifier pushes.
  - The hold capacitor grows from 3 to 26 pF, which moves the cell's pole up. The bridge (7 pF) stays.

  The amplifier, its bias and the bleeds add 48 MOS to the input mirror's 22, so the IP would hold 364 MOS in place of 316, and 63 pF of MIM capacitors in place of 10.

  ``make held-stage`` runs the block at typ, slow and fast in under a minute and writes ``doc/held_stage.rst``. From that record (schematic, block runs):

  - ``we`` stays within 2.01 mV (typ), 1.00 mV (slow) and 2.42 mV (fast) of ``vwe`` from 0.5 to 100 nA at both ends of the ``integ`` window. At I_S = 0, 2 s transients from the operating point keep ``we`` within +2.34 mV (typ), +0.86 mV (slow) and +6.63 mV (fast), with the bench cell and without. The copy is within 0.58 % at every corner.
  - The amplifier, its bias and the bleeds draw 12.8 nA at 0.5 nA, 19.2 nA at 10 nA and 65.6 nA at 100 nA beyond the present stage's own I_S/2 at typ.
  - With a current source on ``we`` the loop keeps at least 69.1 degrees at every corner and current.
  - With the referred potentiostat of 1 MHz the loop keeps at least 45 degrees at every corner and current for Cdl 0.1 and 1 nF (either Rsol, 68.9 degrees or more), for 10 nF behind 10 kOhm (67.0) and for 1 uF behind 10 kOhm (48.9, fast, 0.5 nA). A 10 kHz potentiostat keeps 45 degrees only with 0.1 nF (47.1, fast, 100 nA). The cells left out fall further: 33.8 degrees for 10 nF behind 100 Ohm, 9.6 for 1 uF behind 100 Ohm, 16.8 for 1 nF and 3.5 for 10 nF behind a 10 kHz potentiostat, and below zero for 1 uF behind it.
  - The counter electrode sits at 0.15 V at every corner, so a single-supply potentiostat can drive it.
  - The noise from 1 Hz to 1 kHz at 10 nA is 5.25 pA rms at typ and 5.63 pA rms at slow with Cdl 0.1 to 1 nF and a 1 MHz potentiostat, against 3.7 and 3.9 pA rms for the present stage in the same deck.
  - After a step to 2 nA at typ (Cdl 1 nF, Rsol 1 kOhm, 1 MHz) the copy needs 107.6 ms from zero input and 160.8 ms from 80 nA to stay within 1 %, and the record gains 5.54 and loses 9.25 packets. ``we`` first moves by up to 0.21 V, because the mirror gate has to move and the fast path follows ``we``, and then slews back at the amplifier's output current into the 30 pF. The charge is about C_we times that excursion, so a faster amplifier would shorten the time but not the charge.

  A first whole-circuit run of the held stage, outside CI (schematic core, typ, 2 nA, 100 clocks, one ngspice thread), counted a pulse every 20 clocks as the present stage does, with ``we`` at 0.7518 V, and took 273 s against 244 s for the present stage. ``layout/core.py`` drew the core with the held stage in place (639 by 169 um, 108,210 um²) and sign-off's DRC, LVS and extraction passed on it, in a work tree whose benches were not yet changed to the new pin. What remains is in row held_input_stage.

  Other forms were dropped: splitting each input device between the two branches, or mixing the two branch currents at the output, lowers the transconductance but leaves 23 to 65 mV of offset; a MOS capacitor from ``we`` to the amplifier's output would copy its gate current into ``out``; a lag in place of an integrator needs a time constant near 0.4 s; and a pull mirror of long NMOS stacks needs about 80 MOS more.
