Counter in the whole-circuit runs: no reset in the two-state model
=================================================================

Symptom
  The first library that vlnggen built from ``rtl/gated_counter.sv`` was run in a scratch deck with ideal sources (clock at 50 kHz, ``rst_q_n`` rising with the first clock edge, ``dis`` high in every fourth clock, k = 8). ``valid`` rose at the first falling clock edge, 20 us into the run, and again 256 clocks later, so the gate after reset was not withheld and the first gate held one clock.

Cause
  Verilator simulates two states, and every register and input starts at 0. ``rst_q_n`` is low from the start of the run until the first clock edge, so it never falls, and the counter's ``always_ff @(negedge clk or negedge rst_q_n)`` never runs its reset branch. The registers keep their start values instead: ``withhold`` at 0 and ``gate_k`` at 0, which gives a gate of one clock with a valid code. An event-driven simulator would see the change from X to 0 as a falling edge, and in silicon the reset is held for as long as ``rst_q_n`` is low.

Fix
  ``make counter-lib`` passes ``--x-initial-edge`` to Verilator, which triggers the edges from X at the first evaluation, so the counter is reset at the start of every run. The same scratch deck then gave its first valid at falling clock edge 512 with code 64. The whole-circuit runner also checks where every code falls, so a counter that starts unreset fails the run.
