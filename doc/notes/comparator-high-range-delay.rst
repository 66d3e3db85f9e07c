Comparator: high range too slow
===============================

Symptom
  The delay at 10 mV overdrive was 0.64 to 0.81 us in the high range, above the quarter period of 0.5 us.

Cause
  Too much gate area hung on the decision nodes (L = 4 um loads), on the output mirror (two 10 um devices) and on the long first inverter that loads the output stage.

Fix
  Loads of L = 2 um, single W = 0.15 um, L = 6 um mirror devices and a W = 0.15 um, L = 1 um first inverter bring the delay to 0.27 to 0.34 us.
