Design review
=============

The design review worked concrete cases through the plan by hand, without simulation, before any circuit was drawn. Each finding below names the case that failed, how serious it is, the fix that the design carries and the run that covers it. A case whose covering part is not built yet is marked pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A run that starts with ``integ`` at a rail discharges on its first clocks, so a first-pulse start-up figure reads one clock even with I_B dead, and the first records read high.
     - serious
     - Whole-circuit benches release rst_n before the first clock with ``integ`` at 0.5 V. Records start at the first settled pulse, counted only after the last pair of consecutive discharge clocks. The start-up bench runs 160 clocks and fails unless ``integ`` stays in the window and pulses go on after settling.
     - row startup; fault ``dead_discharge_cascode`` (cascode line tied to vss) must fail it
   * - R2
     - A plain flip-flop output merges pulses above I_S = I_B / 2 and folds the frequency down.
     - serious
     - ``pulse`` is return to zero (q and not clk, a kit NOR of q_b and clk).
     - row overload_edges (bench overload, low range, I_S = 2 I_B); the counter's overload flag in the counter bench (case file counter_overload)
   * - R3
     - Reset or a stopped clock leaves charge outside the loop, and a release of rst_n near a clock edge puts the loop and the counter a clock apart.
     - moderate
     - rst_n is re-timed by one kit flip-flop for the loop and for the counter (``rst_q_n``). The counter withholds valid for the first gate after reset.
     - re-timing in the top; row counter_bench (case file counter_reset); ``make reset-release``, recorded in ``doc/counter_runs.rst``
   * - R4
     - A range change in the middle of a gate mixes ranges and can cut the packet in flight.
     - moderate
     - range_hi is re-timed on clk, so units and tail change only between packets. The counter restarts its gate on a change of ``rng``.
     - re-timing in the top; row counter_bench (case file counter_range_change); ``make range-switch``, recorded in ``doc/counter_runs.rst``
   * - R5
     - Diode and cross-coupled PMOS loads keep the comparator's low level near vdd - 0.4 V, above the inverter's trip point.
     - serious
     - An output stage of two PMOS into an NMOS mirror sits between the decision nodes and the inverters.
     - row function_typ
   * - R6
     - .noise of the whole loop finds ``integ`` at a rail, a bias that never occurs.
     - serious
     - Two block-level .noise runs with ``integ`` held at V_REF, the I_B branch weighted by d = 0.25.
     - rows noise_low, noise_stretch
   * - R7
     - Units 2 to 10 switched off at their cascodes still leak into the steered node at fast, 70 C.
     - serious
     - Units 2 to 10 have their own steering pair B, which holds them on vdump in the low range.
     - rows gain_low, function_low at the fast corner
   * - R8
     - Matching and leakage force long narrow devices, and series stacks double the MOS count and the run time.
     - serious
     - Mirror devices at g_m/I of 12 /V or less, stacks of devices no longer than 10 um, at most 320 MOS and 90 s a 400-clock run.
     - measured MOS count and run time; rows gain_low_mismatch, gain_high_mismatch
   * - R9
     - Systematic gain parts plus 3 sigma exceed the mismatch row, and 20 samples scatter the 3 sigma figure.
     - moderate
     - Systematic gain error held to 1.5 % at typical; quantisation carried in the random part.
     - rows gain_low_mismatch, gain_high_mismatch
   * - R10
     - The steering common node recharges from ``integ`` to vdump at every switch-off, a slope error that depends on d.
     - moderate
     - vdump at 0.50 V near the node's average at switch-off, common node at most 20 fF, packet error against d taken into the model.
     - rows gain_low, gain_high, model_agree_low, model_agree_high (the model takes the packet charge after an idle clock and after a packet, against ``integ`` voltage)
   * - R11
     - A 1 GOhm shunt on iref takes up to 2.7 % of the reference.
     - moderate
     - The bench feeds iref through 100 GOhm.
     - rows gain_low, gain_high
   * - R12
     - Power taken from vdd alone misses I_B (1 - d) drawn from vdump.
     - minor
     - Power counts the currents through vdd, vdump and iref at vdd, less I_S.
     - rows power_low, power_high

Second review
-------------

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a reset at the rail the first pulse always follows a clock without discharge, so a start-up figure of 2 or 3 clocks passes a loop that is still overloaded, or never settles.
     - serious
     - The first settled pulse is the first one after the last pair of consecutive discharge clocks. The start-up run lasts 160 clocks, 110 beyond the row's limit, and fails unless ``integ`` stays in the window and pulses go on to the end.
     - row startup; fault ``dead_discharge_cascode``; measurement tests of an overloaded start
   * - S2
     - The model's single input mirror ratio misses the mirror's own nonlinearity near the top of the high range at slow, so the INL rows can pass a design whose true INL is 0.66 % of full scale.
     - moderate
     - The model interpolates the net current into ``integ`` against I_S over each full range, end points included, and against ``integ`` voltage, from block runs at each corner.
     - rows inl_low, inl_high (bench model_inl); fault ``output_cascode_length`` must fail inl_high
   * - S3
     - The counter samples ``dis`` on the same clock edge that changes it, so clock skew can split a count at a carry. ``rng`` and ``rst_q_n`` race the same way.
     - moderate
     - The counter captures ``dis``, ``rng`` and ``rst_q_n`` on the falling edge of clk, half a period after they change, and the flow's constraints say so.
     - row counter_bench (the testbench drives the inputs 1 ns after the rising edge); fault ``counter_rising_edge`` must fail it; rows flow_setup and flow_hold with the constraints in ``flow/gated_counter.sdc``

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, and its blocks and whole-circuit runs were simulated again. These findings changed the circuit and the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Whole-circuit transients stop with "timestep too small" (slow, low range, 10 nA, always at 0.55 ms) and a 400-clock run takes 27 min on one thread.
     - serious
     - Clock edges built from ten 1 ns steps, tolerances ``reltol=3e-4 chgtol=1e-16 trtol=1``, largest step T/80, a stopped point simulated again with T/100 and T/125, and fewer logic cells (see the design note on the transient stops).
     - every whole-circuit bench at three corners in both ranges; the run times recorded in the README's section Results and in the row run_time of ``signoff/pending`` (the sign-off log itself is not kept)
   * - T2
     - Unit 1 against the reference diode has sigma 1.74 %, about 5.5 % at 3 sigma in the low range, and the reference sits away from the units.
     - serious
     - Larger units, and the reference unit inside the discharge mirror's array.
     - rows gain_low_mismatch, gain_high_mismatch
   * - T3
     - 20 seeds of whole-circuit transients in two ranges cost about 36 CPU hours.
     - serious
     - The mismatch rows take the ratio-setting blocks over 20 seeds, in the bench ``gain_mismatch``. The make target ``mismatch-loop`` runs the whole circuit for a few seeds outside CI.
     - rows gain_low_mismatch, gain_high_mismatch; ``make mismatch-loop``
   * - T4
     - The input mirror's follower loop rings (87 % overshoot of a 5 % step at fast, 10 nA), and the bench potentiostat hides the cell's capacitance from it.
     - moderate
     - 7 pF of MIM from ``we`` to the mirror gate and 3 pF from ``we`` to vdd inside the input mirror, and a bench potentiostat of 100 kHz bandwidth.
     - row stability_input. The step run of the first input stage (4 % overshoot at fast, 100 nA, design note "Input mirror: poorly damped loop from we to the mirror gate") was not recorded. The recovery runs of the held input stage stand in row held_input_stage of ``signoff/pending``.
   * - T5
     - The bias loop is underdamped, and the en_hi edge kicks vcn, so the first high-range packet carries 1.25 pC.
     - moderate
     - The kick came from the nine stacks' channel charge, not from vcn (design note on the first high-range packet). Their cascode gates stay on vcn, one switch in the middle of their stacks turns them on, and the bias loop holds iref with 2.4 pF. A second range flip-flop turns the stacks on one clock before pair B first steers them, and the first packet reads -0.60 to -0.34 % on the extracted core.
     - row stability_bias; project row range_change_packet
   * - T6
     - ``we`` falls to 0.12 V at slow, 100 nA.
     - moderate
     - ``we`` raised to 0.14 V at slow, 100 nA (follower well on ``we``); a larger rise trades against ratio error and leakage at fast. The datasheet states the range of ``we`` and of the counter side, which needs a negative rail at slow.
     - project row we_level_min; datasheet
   * - T7
     - gain_low at fast reads -2.04 % with no known cause.
     - moderate
     - No cause was found, because the waves of that run were not kept. The run had been refused for ``dis`` edges ahead of the clock edge, and its figures were measured afterwards. A later scratch run of the same point on the schematic, with the present clock source, tolerances and logic, read +0.25 % at 5 nA, one clock of the record's quantisation, and the fault did not recur, so nothing beyond those changes was made (design note "Whole-circuit runs: low-range gain of -2.04 % at the fast corner").
     - row gain_low at the fast corner
   * - T8
     - ``make typ`` prints one line in half an hour, and ``make plots`` needs matplotlib, which the requirements did not install.
     - minor
     - ``make typ`` prints the simulated clock every 30 s, and matplotlib is in the requirements.
     - the README's commands run in a fresh clone
   * - T9
     - Below its bandwidth a potentiostat loads ``we`` like a large capacitor, so stability_input passes an uncompensated loop.
     - serious
     - The row takes the worse of two loads, the cell with a potentiostat of 100 kHz and ``we`` unloaded by the cell. Below about 1.6 kHz a slower potentiostat loads ``we`` like a negative resistance, so the datasheet states 100 kHz as the least bandwidth. The compensation is inside the IP.
     - row stability_input, whose second load is ``we`` unloaded. The step run at fast, 100 nA, unloaded, was not recorded.
   * - T10
     - The tolerances that keep the flip-flop states cost 28 to 34 min a run, 119 min of CI.
     - serious
     - Each run timed at slow in both ranges before the CPU line was fixed; faults aimed at start-up and block benches.
     - the run times recorded in the README's section Results and in the row run_time of ``signoff/pending``, which holds the plan's 10 min a run as not met; the sign-off log itself is not kept
   * - T11
     - Two decks run with the same seed give their n-th devices the same draw, which correlates the mirror and I_B errors.
     - serious
     - All blocks of one sample in one netlist, one seed across both currents and both ranges.
     - rows gain_low_mismatch, gain_high_mismatch; the correlation of the mirror and I_B errors over the 20 samples, printed by the mismatch command
   * - T12
     - Block currents alone carry none of the 400-clock record's quantisation.
     - moderate
     - The seed's currents drive the clock-by-clock charge stepping of the model, and the slope is taken by the record definition.
     - rows gain_low_mismatch, gain_high_mismatch; ``make mismatch-loop``

Review of the built converter
-----------------------------

The built converter was read as blocks, benches, records and datasheet. Its blocks were simulated again one at a time on the schematic with the bench cell, without a whole-circuit run. The records were read against the code and the tests were run, and the plan of the second input stage was worked by hand. The second input stage, which holds ``we`` at a pin level, is not built yet (design note "Input mirror: holding we at a pin level"), so the findings that it answers stand open in ``signoff/pending``. The findings on the benches and the records are answered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``we`` sits two source-gate drops below vdd and moves with I_S, corner and supply (0.14 to 0.52 V at slow, 0.65 to 1.09 V at fast, extracted core). A potentiostat that holds the cell 0.6 V below ``we`` then needs its counter side at -0.22 V at typ and -0.46 V at slow, a negative rail that a single-supply implant does not have.
     - serious
     - Open in the converter, where ``we`` still sits at vdd less two source-gate drops. The held input stage is designed as a block (``analog/input_mirror_held.spice``). In its block runs ``we`` stays within 2.42 mV of ``vwe`` from 0.5 to 100 nA at every corner, and the counter electrode sits at 0.15 V.
     - ``make held-stage``, recorded in ``doc/held_stage.rst``; row held_input_stage of ``signoff/pending``; project row we_level_min until then
   * - U2
     - stability_input was judged with two bench loads only. Other cells come closer to the limit (70 pF with 100 Ohm reads 45.6 degrees at fast, 100 nA, schematic), a 30 kHz potentiostat gives 37 degrees, and the datasheet named no supported cell.
     - serious
     - The bench cell with a reference tap and a potentiostat referred to ``we`` (``three_electrode_cell_tap``) and ``make stability-cells``, which judges the input loop over the aimed cell range at three corners in one ngspice run a corner. The row keeps the first bench cell until the held input stage lands.
     - ``make stability-cells``, recorded in ``doc/stability_cells.rst``; row input_loop_cells of ``signoff/pending``
   * - U3
     - With no input current ``we`` has no DC state. It drifts in a transient (254 mV in 20 ms at typ), and at the slow crossings ngspice finds a false operating point with ``we`` at -1.5 V. crossing_leak_slow and crossing_stability_slow stood open for that reason, although a transient at one of those crossings copies 0.5 nA within 0.02 %.
     - moderate
     - Open in the converter. The held block draws a bleed of eight times its amplifier's output current out of ``we`` and a matched one out of the output stack, so its loop stays damped at zero input. In 2 s transients at I_S = 0 ``we`` stays within 6.63 mV of ``vwe`` at every corner, with the bench cell and without.
     - ``make held-stage``; rows crossing_leak_slow and crossing_stability_slow of ``signoff/pending``
   * - U4
     - Mismatch was judged at typ only. At slow, 0 C the mirror's small cascodes sit over stacks with about 85 mV across them, where 10 mV of cascode offset moves the copy by 1.0 to 1.4 %, and 20 seeds of the block method at slow read -3.26 to +3.40 % at 3 sigma in the low range (18 samples, two stopped on a false operating point).
     - moderate
     - ``make mismatch-corners`` runs the mismatch method at typ, slow and fast for 20 seeds and prints the correlation of the mirror and I_B errors. A sample whose packets differ by more than 1 % is refused, because its baseline was taken before the current into ``integ`` settled. At slow 4 of 20 samples give no value, each an operating point of the input mirror that is false or had not settled, the failure that U3 traces to ``we`` without a DC state. The cascodes are not resized before the held input stage lands, because it changes their bias.
     - ``make mismatch-corners``, recorded in ``doc/mismatch_corners.rst``; row mismatch_corner_samples of ``signoff/pending``
   * - U5
     - The whole-circuit benches saved neither ``we``, the comparator's decision nor vbn, so the setup margin and the kicks at packet edges could not be read from a run. The datasheet gave the comparator's delay of the first circuit, from before its tail units were narrowed.
     - minor
     - The whole-circuit benches save ``we``, the comparator's decision and vbn. A row on the decision delay belongs to the drawn comparator.
     - the wave files of every whole-circuit bench; the typical-corner delay of the model's block runs in the datasheet; row comparator_drawn of ``signoff/pending`` for the delay row
   * - U6
     - With ``we`` held and the potentiostat referred to ground, the amplifier's noise lies across the double layer. About 270 nV/sqrt(Hz) drives 31 pA rms through 1 nF from 1 Hz to 1 kHz, and 31 nA through 1 uF.
     - serious
     - The bench cell with a reference tap (``three_electrode_cell_tap``), whose potentiostat holds the tap 0.6 V below ``we``. The noise row moves to it with the held input stage. In the held block's runs with that cell the noise at 10 nA is 5.2 pA rms at typ for Cdl 0.1 to 1 nF behind a 1 MHz potentiostat.
     - ``make held-stage``; row held_input_stage of ``signoff/pending``
   * - U7
     - An amplifier of 20 nA driving the mirror gates (about 7 pF) directly puts a pole near 4.3 krad/s, below the loop's crossover with the bench cell at 100 nA, which leaves about 23 degrees. The 7 pF bridge does not help.
     - serious
     - Open in the converter. The held block keeps the follower as the buffer of the mirror gates, drives the follower's gate from the amplifier's integrating node through an NMOS follower, and keeps its amplifier near 1 nS. Its loop keeps 69.1 degrees or more with a current source at every corner and current.
     - ``make held-stage``; row held_input_stage of ``signoff/pending``
   * - U8
     - At power-up the mirror gate starts at 0 V, so the mirror sources microamps until the amplifier pulls the gate up. ``we`` overshoots by about 0.3 V, and only I_S takes it back, about 1,500 clocks at 10 nA.
     - serious
     - Open, with the held input stage.
     - row held_input_stage of ``signoff/pending``; row startup for the present stage
   * - U9
     - The drawn bias distributor cannot be judged alone, because its loop closes through the reference unit in the core's array, and the comparator's tail needs vbn. A bench source on vbn would be an ideal source between the IP's blocks.
     - serious
     - None yet, because the drawn comparator and bias distributor are not built. Each is to be judged with the blocks around it from their netlists.
     - rows comparator_drawn and bias_distributor_drawn of ``signoff/pending``; row stability_bias for the present bias loop
   * - U10
     - The amplifier's input gate current is drawn from ``we`` and supplied by the held loop through the mirror, which copies it into ``integ``.
     - moderate
     - Open, with the held input stage. The leakage rows measure the net current into ``integ``, so an amplifier gate on ``we`` will be counted there.
     - rows leakage and leakage_stretch
   * - U11
     - The records claimed more than was done. T4 of this table named a step run by hand with no record, T7 an explanation from waves that were not kept, T10 a sign-off log that is not committed and T11 a correlation that no code computed. Datasheet figures named no run, and the last change behind the model and mismatch rows had no full CI run.
     - moderate
     - Rows T4, T7, T10 and T11 of this table are corrected, and so are T1 and T9, which named the same log and step run. The datasheet's comparator figures name the typical-corner block runs, the level of the iref pin and the potentiostat note name ``make stability-cells``, and the figures of unrecorded sizing and step runs are taken out.
     - this table; the datasheet, whose figures from sizing runs and scratch runs are taken out or replaced by the records of ``make stability-cells`` and ``make model-params``; the CI run of the landing
   * - U12
     - ngspice was started in several places, and three of them merged stderr into the output that they read, the hazard that once split a measure line. The range table was defined three times, and logs in ``tests/cases`` held machine paths.
     - minor
     - Every ngspice run starts from one runner (``imara/spice.py``), which writes stdout and stderr to files of their own. Figures are read from stdout only, and failures are looked for in both. The range table stands once, in ``imara/parameters.py``. The machine paths are removed from the flow's route logs, the only case files that held any.
     - ``tests/test_spice.py`` (a stand-in for ngspice that splits a measure line with a note on stderr, and errors reported on stderr alone); the project's tests
