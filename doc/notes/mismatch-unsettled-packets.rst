Mismatch method: packets measured before integ settled
=======================================================

Symptom
  The first run of ``make mismatch-corners`` at the slow corner (first input stage, extracted core) accepted slow samples 3 and 6 with low-range packets of 0.57, 0.92 and 0.92 pC and of 0.57, 0.90 and 0.91 pC, and printed a low-range gain error of 0.000 % for sample 3. Every typ and fast sample's three packets agree within 0.013 %. Sample 16 ended in a traceback ("no settled pulse in the run") from high-range packets of 0.07, 0.12 and 0.13 pC.

Cause
  Each packet is the charge drawn from ``integ`` less a baseline current taken before the first packet. In these samples the baseline read -6.3 nA and -62 nA, against about -0.5 nA in the others, because the input mirror had not reached its working point when the baseline was taken. The first input stage gives ``we`` no DC state of its own, and at slow the operating point of some samples lands away from it (design note "Input mirror: holding we at a pin level", and seed 10, whose operating point puts -58 uA out of the mirror at ``integ`` = 0.6 V). The method stepped the record from those packets and printed a figure.

Fix
  The mismatch command refuses a sample whose three packets differ by more than 1 % and names the seed, and a record that cannot be stepped ends with that message instead of a traceback. The four slow samples are listed as giving no value in ``doc/mismatch_corners.rst`` and in ``signoff/pending`` (row mismatch_corner_samples). The cause itself goes with the held input stage, which gives ``we`` a DC state.
