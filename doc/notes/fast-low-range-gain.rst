Whole-circuit runs: low-range gain of -2.04 % at the fast corner
================================================================

Symptom
  In the first circuit's sign-off run, gain_low at the fast corner read -2.04 % while the 10 nA point read 0.00 %. The 5 nA record held one packet too many, 51 pulses over 392 clocks where a period of 8 clocks gives 51 pulses over 400.

Cause
  Not found in the old waves, which were not kept. That run had been refused by the synchronous check, because ``dis`` changed up to 10 ns ahead of the clock pin's mid-point, and its figures were measured afterwards. With the present clock source (ten 1 ns steps), tolerances and logic, the same point (fast, low range, 5 nA, 412 clocks, scratch run of the schematic) shows 8-clock pulse intervals with a single 7-clock interval, 51 pulses over 399 clocks, +0.25 %. That is the record's quantisation of one clock in 400, which a duty of exactly 1/8 puts on its edge, and it moves the slope by -0.25 %.

Fix
  None beyond the new clock source and tolerances, since the fault did not recur. The row gain_low at the fast corner holds it.
