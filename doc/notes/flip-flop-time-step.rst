Whole-circuit runs: flip-flop state lost with default tolerances
================================================================

Symptom
  The first whole-circuit runs either stopped with "timestep too small" at a clock edge (the node named was ``iref_src`` or ``rst_pin``), or ran on with ``dis`` high for 2 us, 10 us or 14 us instead of whole clock periods, and with ``dis`` rising between clock edges. A run of the digital part alone, with an ideal source on ``decision``, showed the same errors. The same digital part with a 1 ns maximum step was exactly right.

Cause
  ngspice's truncation-error control compares each node's charge change with ``reltol`` times the charge, floored at ``chgtol`` (1e-14 C). The internal nodes of the kit flip-flops hold about 1 fC, so the default control never shortens a step for them. ngspice then steps across a clock edge or a change of the D input in one large step, and Newton iteration, which has no voltage limiting in the OSDI transistor model, can settle the master or slave latch in the wrong state.

Fix
  The whole-circuit decks set ``reltol=1e-4 abstol=1e-15 chgtol=1e-18 trtol=1`` with trapezoidal integration. With ``reltol=1e-3`` the typical corner held its state over 40 clocks but the slow corner did not, Gear integration lost state at the typical corner, and ``trtol=2`` lost it in the digital part alone. With the chosen tolerances 40-clock runs at typ, slow and fast (low range) and at typ and slow (high range) kept every ``dis`` edge on a clock edge. Every clock edge then takes a few hundred time points, and a 40-clock run took about 190 s.

  The measurement code checks every run for this failure: a run in which ``dis`` changes anywhere but just after a rising clock edge is refused.
