Discharge mirror: first high-range packet after a range change
==============================================================

Symptom
  When en_hi rose together with both steering pairs, the first high-range packet carried 1.24 pC instead of 0.8 pC (typical corner), vbn rose from 0.348 to 0.400 V, and the packets of the next 15 clocks read up to 14 % low while the bias loop rang.

Cause
  The nine high-range stacks sat in triode at zero current with their channels fully inverted, and their cascode gates were pulled to vss. When the cascodes opened, the stacks charged their internal nodes through the drain, from ``integ``, and their channels gave gate charge back to vbn, which only the follower sink (16 nA in the first circuit) pulls down. The drop of vcn to 0.23 V, while the cascode gates charged from it, played no part in the packet: with the cascode gates charged from an ideal copy of vcn the first packet still read +55 %. With a stiff vbn and vcn the nine stacks alone shift the first packet by +44 % when switched at the cascode and by -33 % when switched at the bottom of the stack (nine devices of 0.81u/10u).

Fix
  The cascode gates of units 2 to 10 stay on vcn, so no gate line moves at a range change. A single 2u/0.13u switch between the third and fourth stack devices of the nine units, with their midpoints tied, turns them on and off. At turn-on the three devices above the switch release about the charge that the six below it take up, so the drain sees little of either. The remaining push on vbn (5 to 7 mV) is pulled back by a follower sink of 64 to 88 nA, and the 2.4 pF hold capacitor on iref keeps the bias loop from ringing (see "Bias distributor: phase margin with the larger units").

  ``benches/range_change.sp`` reads the first packet at +0.6 % (slow), +2.1 % (typ) and +3.1 % (fast), the next ones within -0.9 %, and the steady packet within -0.1 and +0.2 %. The row on the first packet (within ±1 %) is still missed, for these reasons:

  - The split with five devices below the switch reads -12 %, so the switch position cannot be refined further with equal devices.
  - The spread over corners comes from the process corner (ss against ff) and from temperature, not from the supply, so no charge injection from a logic level can cancel it. Switch widths from 0.5 to 2 um move the first packet by less than 0.6 %, and a capacitor on the midpoint tunes one corner but widens the spread.
  - A stronger sink pulls the figures down by about 0.7 % for each doubling (-0.1, +1.4 and +2.4 % with 0.6u/10u devices) at 0.1 uW more in the low range, and 2.4 pF on vbn does about as much at the cost of phase margin and 1600 um² of MIM.

  With the range switch turned on 20 us (one low-range clock) before pair B first steers the nine units into ``integ``, the first packet reads -0.6 % (slow), -0.4 % (typ) and -0.3 % (fast), inside the row. An advance of one high-range clock (2 us) is too short: the push on vbn then falls wholly into the first packet, which reads +2.6 to +4.0 %.

  The top therefore has a second range flip-flop. ``rng`` drives the range switch and the comparator tail, and pair B's gate takes ``rng`` and its copy delayed by one clock (``rng_b``), so the nine stacks switch on one clock before pair B first steers them, and going back to the low range pair B turns off at once. The clock must stay at 50 kHz for one period after the edge that takes ``range_hi``. On the extracted core, ``benches/range_change.sp`` reads the first high-range packet at -0.60 % (slow), -0.47 % (typ) and -0.34 % (fast). When the clock changes to 500 kHz at once, the range enable is ahead of pair B by only one high-range clock and the first packet reads +1.5 % (slow) to +3.3 % (fast), and that packet falls in the gate that the gated counter must withhold after a range change (design review, R4).
