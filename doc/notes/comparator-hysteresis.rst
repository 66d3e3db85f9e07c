Comparator: no hysteresis with a weak cross-coupled pair
========================================================

Symptom
  With the cross-coupled PMOS pair at 0.85 times the width of the diode loads, the comparator showed about 1 mV of apparent hysteresis, which was only its delay.

Cause
  With the cross pair weaker than the diode, the positive-feedback loop gain stays below one, so the pair only adds gain and never latches.

Fix
  The cross pair is 1.3 times the diode width, which gives 4 to 10 mV of hysteresis over the corners and both ranges. At 1.15 times it gave 0.6 to 2 mV.
