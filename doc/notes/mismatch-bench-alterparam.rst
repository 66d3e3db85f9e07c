Mismatch bench: high-range packets of zero charge
=================================================

Symptom
  The first gain_mismatch runs read the three high-range packets as -5.4e-19 C each, although the same deck gave 0.8 pC packets in the low range.

Cause
  The deck changed the range with ``alterparam range_select=1 period=2u``. ngspice takes one parameter for each alterparam command, ignored the second, and gave no error, so the high-range steering edges stayed at the low-range times, outside the 24 us transient.

Fix
  Every parameter gets its own ``alterparam`` line, and the command refuses a sample whose packets are not all positive. It also measures the input mirror again at the end of the run and refuses the sample when that current differs from the first measure, which would show that a reset drew the devices again.
