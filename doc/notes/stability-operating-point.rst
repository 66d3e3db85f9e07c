Loop-gain deck: wrong operating point at slow, 0.5 nA
=====================================================

Symptom
  The first version of ``benches/stability_input.sp`` gave a loop gain of 3e-6 with the cell at slow, 0.5 nA, and a phase margin that meant nothing. The operating point had ``we`` at -1.74 V and the mirror gate at -0.83 V, and the output carried 15 times I_S. ngspice had printed only warnings: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the analysis went on with the last iterate.

Cause
  ``we`` has no DC path except the loop itself, since the bench potentiostat bootstraps the cell and the unloaded case hangs on an ideal current source. Newton started from 0 V on the stack and cascode nodes and converged on a state that the kit's gate tunnelling model allows far outside the rails.

Fix
  The deck sets nodesets on ``we``, the mirror gate, both stack drains and the cascode line of every copy (the same set is in ``benches/we_level.sp`` and ``benches/step_input.sp``), and it checks at every current that each copy's output current is within 2 % of I_S before it measures. A run that misses the check prints an error and no figure, so a wrong operating point fails the bench instead of passing a margin. Block runs at I_S = 0 (leakage) land on the same kind of state at slow, so judge a zero-input run by ``we`` staying between the rails.
