Model noise: input-referred mirror noise without bound above the cell's corner
==============================================================================

Symptom
  With the input mirror's noise taken as ngspice's input-referred spectrum, the model gave 111 pA rms of analog noise for a 20 ms gate at 37 nA in the high range, against 16 pA rms of quantisation. The density rose from 0.1 pA/sqrt(Hz) at 100 Hz to 14 nA/sqrt(Hz) at 1 MHz.

Cause
  .noise refers the mirror's output noise to the Faradaic source. Above a few hundred hertz the cell's 1 nF double layer shunts that source, so the gain from it to ``integ`` falls and the referred noise climbs without bound, although the noise current that reaches ``integ`` peaks at 0.31 pA/sqrt(Hz) near 3 kHz and falls to 0.08 pA/sqrt(Hz) at 1 MHz.

Fix
  The model takes both spectra as noise current into ``integ`` (the output of the runs with ``integ`` held at V_REF), which the mirror's DC gain of one refers to I_S. The same 20 ms reading then has 1.3 pA rms of analog noise. In the band of the noise row (1 Hz to 1 kHz) the two referrals differ by the double layer's effect near 1 kHz: 5.98 pA rms into ``integ`` against the row's 6.61 pA rms.
