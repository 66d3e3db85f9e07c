Counter in the whole-circuit runs
=================================

The gated counter of ``rtl/gated_counter.sv`` joins the whole circuit through ngspice's d_cosim code model. ``make counter-lib`` builds it with ngspice's vlnggen script and Verilator into ``build/counter/gated_counter.so``, which d_cosim loads. The library is never committed. ``make typ``, ``make reset-release`` and ``make range-switch`` build it first.

The counter takes the clock at the IP's ``clk`` pin, which is the clock that its own input would see, together with ``rst_q_n``, ``dis`` and ``rng`` through one adc_bridge with its threshold at vdd/2. Every register of the counter is clocked on the falling edge, half a period after the IP's flip-flops have changed these outputs. The gate exponent k is tied to 8 by d_pullup and d_pulldown, so a gate holds 256 clocks. The outputs come back through a dac_bridge at 0 and 1 V, and the code is summed into one vector (``v(code)``) to keep the wave file small. The counter sits outside the IP, so these bridges and the summing source are bench elements.

d_cosim has one input and one output vector, and vlnggen orders the bits as Verilator lists the ports, not as the RTL declares them. The runner reads that order from the headers beside the library (``inputs.h``, ``outputs.h``) and refuses a deck whose vectors differ from it.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, first to last
   * - input
     - clk, rst_q_n, dis, rng, k[4:0]
   * - output
     - code_rng, valid, overload, code[16:0]

Verilator simulates two states, so the library is built with ``--x-initial-edge``. Without it the counter never sees ``rst_q_n`` fall at the start of a run and starts unreset (design note "Counter in the whole-circuit runs: no reset in the two-state model").

Checks of every run
-------------------

The runner (``imara/cosim.py``) samples ``dis`` and ``rng`` from the waves at every falling clock edge from the first one after ``rst_q_n`` rises. From these samples it derives the codes that the counter must present. A gate holds 256 edges, the first gate after reset and every gate that a change of ``rng`` restarts give no code, and each later gate gives the number of its edges with ``dis`` high. The counter's own codes are read at each rise of ``valid``, half-way through its valid clock. A run passes only if both lists are equal in edge, code, range and overload, and holds at least one code. A run that ngspice stops, a wave file that cannot be read, a ``valid`` that does not rise just after a falling clock edge and a code that is not a whole number are all errors. Every run has its own folder under ``build/``, with the deck, the ngspice log, the wave file and a copy of the kit's ``.spiceinit``. A run that stops with "timestep too small" is simulated again with a largest step of T/100 and then T/125, as in the sign-off benches.

``python -m imara.cosim reset-release --measure-only`` (or ``range-switch``) measures the waves of an earlier run again without simulating.

Runs
----

Every run below is at the typical corner, 27 C and 1.2 V, with the schematic of every block (the drawn core from its netlist, not its extraction), on one ngspice thread while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Target
     - Deck
     - Input
     - Clocks
     - Counter
     - Waves
     - Run time
     - Result
   * - ``make typ``
     - ``benches/typ_counter.sp``
     - 2 nA, low range
     - 516
     - 13 at falling edge 512, low range, no overload
     - 13
     - 21.6 min (2.51 s a clock)
     - agrees, with 21 pulses in the 400-clock record (2506.27 Hz, +0.251 %)
   * - ``make reset-release``, before
     - ``benches/typ_counter.sp``
     - 2 nA, low range
     - 516
     - 13 at falling edge 512, low range, no overload
     - 13
     - 20.6 min (2.39 s a clock)
     - agrees
   * - ``make reset-release``, after
     - ``benches/typ_counter.sp``
     - 2 nA, low range
     - 516
     - 13 at falling edge 513, low range, no overload
     - 13
     - 20.5 min (2.39 s a clock)
     - agrees
   * - ``make range-switch``
     - ``benches/range_switch.sp``
     - 10 nA, low to high range
     - 290 at 50 kHz, 514 at 500 kHz
     - 6 at falling edge 800, high range, no overload
     - 6
     - 50.2 min (6.3 s a low-range and 2.3 s a high-range clock)
     - agrees

Falling edges are counted from the start of the run, the first at one clock period. In every run the counter presented exactly the one code in the table. Each run took its first attempt, with a largest step of T/80.

Reset release
-------------

A release of ``rst_n`` near a rising clock edge could put the loop and the counter one clock apart (the design review, finding R3). ``make reset-release`` runs the typical deck twice side by side, with ``rst_n`` released so that it crosses vdd/2 about 2 ns before and about 2 ns after the first rising clock edge at the ``clk`` pin. The measured offsets are -1.96 ns and +2.06 ns. In the first run the reset flip-flop takes the release at that edge, and in the second at the next one. The counter follows the re-timed ``rst_q_n`` in both runs.

.. list-table::
   :header-rows: 1

   * - Run
     - ``rst_n`` at vdd/2
     - ``rst_q_n`` rises
     - Withheld gate
     - Dis-high clocks in it
     - Code
   * - before
     - 1.96 ns before edge 1
     - 0.93 ns after edge 1
     - falling edges 1 to 256
     - 13
     - 13 at falling edge 512
   * - after
     - 2.06 ns after edge 1
     - 0.93 ns after edge 2
     - falling edges 2 to 257
     - 13
     - 13 at falling edge 513

In both runs the loop's first discharge comes in clock 12, because ``integ`` charges from 0.5 V while the loop is held. The code is one clock later in the second run, exactly as ``rst_q_n`` is.

Range switch
------------

A range change in the middle of a gate would mix both ranges in one code (the design review, finding R4). ``benches/range_switch.sp`` raises ``range_hi`` half a low-range period before rising clock edge 289, which takes it, so that ``rng`` rises 0.95 ns after that edge. That is 32 clocks into the counter's second gate, the first gate that may give a code. The clock stays at 50 kHz for one more period, as the datasheet asks, and runs at 500 kHz from then on. The sensor current is 10 nA, which both ranges cover.

.. list-table::
   :header-rows: 1

   * - Gate
     - Falling edges
     - Range
     - Dis-high clocks
     - Counter
   * - first after reset
     - 1 to 256
     - low
     - 64
     - withheld
   * - second, cut by the change
     - 257 to 288
     - low
     - 8
     - no code
   * - restarted by the change
     - 289 to 544
     - high, its first clock at 50 kHz
     - 7
     - withheld
   * - next
     - 545 to 800
     - high
     - 6
     - code 6, high range

One ``.tran`` has one largest step, so the whole run takes T/80 of the 500 kHz clock. The low-range clocks then cost 6.3 s each instead of about 2.4 s, which is why the change comes early in the second gate.

Failures
--------

The first library, built without ``--x-initial-edge``, started unreset in a scratch deck with ideal sources and gave a code at the first falling clock edge (design note "Counter in the whole-circuit runs: no reset in the two-state model"). No whole-circuit run was made with it.

The first ``make typ`` was started while ``make range-switch`` was rebuilding the library after a change of the RTL. Both rebuilt it in the same folder, and ``make typ`` stopped at the link (``File exists``) before it simulated. The library is now built in a folder of its own and moved into place, and ``make typ`` then ran as recorded above.
