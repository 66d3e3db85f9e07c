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
     - row overload_edges (bench overload, I_S = 2 I_B); the counter's overload flag in the counter bench (case file counter_overload)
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
     - every whole-circuit bench at three corners in both ranges; the time of each run in the sign-off log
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
     - 7 pF of MIM from ``we`` to the mirror gate and 3 pF from ``we`` to vdd inside the input mirror, and a bench potentiostat of 100 kHz bandwidth. A 5 % step at fast, 100 nA now overshoots 4 %.
     - row stability_input; bench step_input (run by hand)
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
     - Explained from the waves of a fast-corner run (see the design note on the fast low-range gain).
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
     - row stability_input; bench step_input at fast, 100 nA, unloaded
   * - T10
     - The tolerances that keep the flip-flop states cost 28 to 34 min a run, 119 min of CI.
     - serious
     - Each run timed at slow in both ranges before the CPU line was fixed; faults aimed at start-up and block benches.
     - the time of every run and of CI, in the sign-off log
   * - T11
     - Two decks run with the same seed give their n-th devices the same draw, which correlates the mirror and I_B errors.
     - serious
     - All blocks of one sample in one netlist, one seed across both currents and both ranges.
     - rows gain_low_mismatch, gain_high_mismatch; the correlation of the block errors over 20 samples
   * - T12
     - Block currents alone carry none of the 400-clock record's quantisation.
     - moderate
     - The seed's currents drive the clock-by-clock charge stepping of the model, and the slope is taken by the record definition.
     - rows gain_low_mismatch, gain_high_mismatch; ``make mismatch-loop``
