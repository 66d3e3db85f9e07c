Gated counter: first gate after a reset held 256 clocks at any k
=================================================================

Symptom
  The counter bench failed on ``counter_steady_low.txt`` and ``counter_gate_length.txt``. After a reset released with k = 10, the first valid code came at the end of clock 1280 after the release instead of clock 2048, so every later code of that run came 768 clocks early. A change of k on the first clock of a gate did not act on that gate.

Cause
  The counter loaded the k of a gate only on the last clock of the gate before it, and its reset set that k to 8. The first gate after a reset therefore held 2^8 clocks whatever k was, against its own rule that every gate holds 2^k clocks with k taken at the start of the gate.

Fix
  The counter takes k at the first clock of each gate (the first clock out of reset, the clock after a gate ends, or the clock of a range change). The first gate after a reset now holds 2^k clocks and is withheld as before. With the fix every case of the counter bench passes.
