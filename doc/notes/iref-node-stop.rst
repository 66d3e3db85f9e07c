Whole-circuit runs: transients stop at the iref node
====================================================

Symptom
  Some whole-circuit transients stop with "timestep too small, trouble with node iref_src", always at a clock edge. In the sign-off run of the first circuit the low-range gain runs stopped at the typical corner at 7.93 ms (5 nA) and 8.05 ms (10 nA), a few clocks short of their records, and at the slow corner at 0.55 ms (10 nA). The 100 nA high-range run stopped at the slow corner at 0.23 ms. The 2 nA run, the start-up runs at all three corners, and the gain runs at the fast corner went through, as did the high-range runs at the typical corner.

Cause
  Not found yet. The node named is the bench side of the iref pin. In the bias distributor that pin is the gate of the two followers that drive vbn and vcn, so its only conductance comes through the follower loop, and it is the node that ngspice names in every such stop seen so far, at every tolerance tried. Replacing the distributor by ideal sources moved the stop elsewhere but did not remove it at looser tolerances.

Fix
  Open. The rows that need these runs stand in ``signoff/pending`` with the figures of the corners that ran. The next step is a distributor whose iref pin is a diode node, with the gate current of the unit stacks supplied in another way.
