Bench cell: a slower potentiostat is a harder load
==================================================

Symptom
  Once the bench potentiostat was given one pole, the input loop's phase margin with the cell attached came out lower than with ``we`` unloaded, not higher, and it fell further as the pole was moved down. With the compensated mirror at fast (``benches/stability_input.sp``, schematic) the worst margin with the cell over 0.5 to 100 nA is 37.4 degrees with a 30 kHz potentiostat, 58.1 degrees at 100 kHz, 75.6 degrees at 300 kHz, 75.0 degrees at 1 MHz and 74.7 degrees at 10 MHz, and 74.7 degrees with ``we`` unloaded.

Cause
  The potentiostat drives the counter side to follow ``we`` through its pole H(s). The cell current is then v_we (1 - H) / Z_cell. Above 1.6 kHz, where Cdl is a short against Rsol + Rpot = 101 kOhm, this is a capacitor of 1 / (2 pi f_p 101 kOhm), 16 pF at 100 kHz, as expected. Below 1.6 kHz, Z_cell is Cdl, and the load becomes s² Cdl / (2 pi f_p), a conductance of -w² Cdl / (2 pi f_p) that only grows as f_p falls. At the loop's crossover near 1 kHz (2 to 10 nA) that negative conductance eats the phase of the hold capacitance on ``we``.

Fix
  The bench potentiostat's bandwidth is a parameter of ``three_electrode_cell`` (``bandwidth``, default 100 kHz), and the default is the slowest potentiostat that the datasheet may allow, so the datasheet must state 100 kHz as a minimum. The margin rises with the bandwidth and settles on the unloaded case, so the two loads of the stability bench, the cell at 100 kHz and ``we`` unloaded, bound every potentiostat of 100 kHz or more. The bench also runs 2 and 5 nA, where the crossover sits in the band below 1.6 kHz; the worst case is at 5 nA, which the row's 0.5, 10 and 100 nA alone would miss.
