Whole-circuit runs: transients stop at the iref node
====================================================

Symptom
  Some whole-circuit transients stop with "timestep too small, trouble with node iref_src", always at a clock edge. In the sign-off run of the first circuit the low-range gain runs stopped at the typical corner at 7.93 ms (5 nA) and 8.05 ms (10 nA), a few clocks short of their records, and at the slow corner at 0.55 ms (10 nA). The 100 nA high-range run stopped at the slow corner at 0.23 ms. The 2 nA run, the start-up runs at all three corners, and the gain runs at the fast corner went through, as did the high-range runs at the typical corner.

Cause
  Not found yet. The node named is the bench side of the iref pin, but scratch runs at the slow corner (low range, 10 nA, 40 clocks, the sign-off tolerances) point at the discharge mirror instead:

  - The run stops at a rising clock edge that ends a packet, when pair A moves unit 1 from ``integ`` back to ``vdump`` (0.55 ms in the plain run).
  - A plain cascoded diode on iref with an ideal vcn, in place of the follower distributor, stops at the same 0.55 ms, so the follower loop is not the cause.
  - A behavioural discharge mirror (two switched current sources) runs all 40 clocks.
  - An ideal comparator, ``rshunt=1e12``, pair-A switches of W = 0.5 um, 20 fF more on the pair-A node, or 2 fF on each node of the unit-1 stack only move the stop (0.31 to 0.63 ms).

Fix
  Open. The rows that need these runs stand in ``signoff/pending`` with the figures of the corners that ran. The next step is the switch-off of pair A: the gap between steer_a falling and steer_a_b rising, in which the pair-A node and the unit-1 stack collapse, and a make-before-break drive for it.
