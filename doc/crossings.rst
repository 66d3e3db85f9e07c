Crossings
=========

Each block bench was simulated once at corners that combine the specification's ranges in ways that no sign-off corner does, by ``make crossings`` (``python -m imara.crossings``), with the extracted core and the other blocks from their schematics. The lines below are what ``signoff sim`` printed for each run.

- slow_cold_high: ss devices, 1.32 V, 0 C, passives wcs
- fast_hot_low: ff devices, 1.08 V, 70 C, passives bcs
- fast_passives_wcs: ff devices, 1.32 V, 70 C, passives wcs
- slow_passives_bcs: ss devices, 1.08 V, 0 C, passives bcs

leak at slow_cold_high (143 s)

::

   leak slow_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   row leakage, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   row leakage_stretch, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   signoff sim exited with 1:  The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
Not a sign-off. Schematic of bias_distributor, comparator, sg13g2_buf_2, sg13g2_tiehi, sg13g2_dfrbpq_1 and 4 more; runs in build/signoff/crossings.sim.leak/spec

leak at fast_hot_low (9 s)

::

   leak fast_hot_low: worst_current=2.8786e-11, worst_pa=28.786
   row leakage, met on the schematic: 28.78598 pA (at most 100) at fast_hot_low
   row leakage_stretch, met on the schematic: 28.78598 pA (at most 30) at fast_hot_low

leak at fast_passives_wcs (13 s)

::

   leak fast_passives_wcs: worst_current=3.263e-11, worst_pa=32.63
   row leakage, met on the schematic: 32.62963 pA (at most 100) at fast_passives_wcs
   row leakage_stretch, missed on the schematic: 32.62963 pA (at most 30) at fast_passives_wcs

leak at slow_passives_bcs (118 s)

::

   leak slow_passives_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   row leakage, not measured: 1 of 1 runs gave no value: at slow_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   row leakage_stretch, not measured: 1 of 1 runs gave no value: at slow_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   signoff sim exited with 1: e operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
Not a sign-off. Schematic of bias_distributor, comparator, sg13g2_buf_2, sg13g2_tiehi, sg13g2_dfrbpq_1 and 4 more; runs in build/signoff/crossings.sim.leak/spec

noise at slow_cold_high (4 s)

::

   noise slow_cold_high: mirror_pa=6.1334, branch_pa=4.6235, in_rms_pa=6.5546
   row noise_low, met on the schematic: 6.554597 pA rms (at most 10) at slow_cold_high
   row noise_stretch, missed on the schematic: 6.554597 pA rms (at most 5) at slow_cold_high

noise at fast_hot_low (3 s)

::

   noise fast_hot_low: mirror_pa=6.3996, branch_pa=4.4211, in_rms_pa=6.7707
   row noise_low, met on the schematic: 6.770667 pA rms (at most 10) at fast_hot_low
   row noise_stretch, missed on the schematic: 6.770667 pA rms (at most 5) at fast_hot_low

noise at fast_passives_wcs (3 s)

::

   noise fast_passives_wcs: mirror_pa=6.5011, branch_pa=4.4219, in_rms_pa=6.8668
   row noise_low, met on the schematic: 6.866776 pA rms (at most 10) at fast_passives_wcs
   row noise_stretch, missed on the schematic: 6.866776 pA rms (at most 5) at fast_passives_wcs

noise at slow_passives_bcs (3 s)

::

   noise slow_passives_bcs: mirror_pa=6.0925, branch_pa=4.6207, in_rms_pa=6.5159
   row noise_low, met on the schematic: 6.515868 pA rms (at most 10) at slow_passives_bcs
   row noise_stretch, missed on the schematic: 6.515868 pA rms (at most 5) at slow_passives_bcs

stability at slow_cold_high (64 s)

::

   stability slow_cold_high: the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   row stability_bias, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   row stability_input, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   signoff sim exited with 1: _input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
Not a sign-off. Schematic of bias_distributor, comparator; runs in build/signoff/crossings.sim.stability/spec

stability at fast_hot_low (33 s)

::

   stability fast_hot_low: input_pm_deg=57.84, bias_pm_deg=72.65
   row stability_bias, met on the schematic: 72.65 deg (at least 45) at fast_hot_low
   row stability_input, met on the schematic: 57.84 deg (at least 45) at fast_hot_low

stability at fast_passives_wcs (32 s)

::

   stability fast_passives_wcs: input_pm_deg=62.4, bias_pm_deg=75.58
   row stability_bias, met on the schematic: 75.58 deg (at least 45) at fast_passives_wcs
   row stability_input, met on the schematic: 62.4 deg (at least 45) at fast_passives_wcs

stability at slow_passives_bcs (32 s)

::

   stability slow_passives_bcs: input_pm_deg=58.47, bias_pm_deg=70.18
   row stability_bias, met on the schematic: 70.18 deg (at least 45) at slow_passives_bcs
   row stability_input, met on the schematic: 58.47 deg (at least 45) at slow_passives_bcs

range_change at slow_cold_high (65 s)

::

   range_change slow_cold_high: sensor_current=-4.3565e-10, low_charge=7.9926e-13, first_charge=7.971e-13, second_charge=7.9964e-13, third_charge=8.0068e-13, last_charge=8.0092e-13, low_packet_error_pct=-0.093012, first_packet_error_pct=-0.36257, second_packet_error_pct=-0.045237, third_packet_error_pct=0.084837, last_packet_error_pct=0.11507, quick_sensor_current=-5.0004e-10, quick_first_charge=8.1494e-13, quick_first_packet_error_pct=1.867
   row range_change_packet, met on the schematic: -0.362575 % (at least -1, at most 1) at slow_cold_high

range_change at fast_hot_low (61 s)

::

   range_change fast_hot_low: sensor_current=-5.3618e-10, low_charge=8.0163e-13, first_charge=7.9589e-13, second_charge=7.995e-13, third_charge=8.008e-13, last_charge=8.0107e-13, low_packet_error_pct=0.20415, first_packet_error_pct=-0.51397, second_packet_error_pct=-0.0625, third_packet_error_pct=0.099725, last_packet_error_pct=0.13357, quick_sensor_current=-5.0072e-10, quick_first_charge=8.2636e-13, quick_first_packet_error_pct=3.2956
   row range_change_packet, met on the schematic: -0.513975 % (at least -1, at most 1) at fast_hot_low

range_change at fast_passives_wcs (56 s)

::

   range_change fast_passives_wcs: sensor_current=-5.4346e-10, low_charge=8.0192e-13, first_charge=7.9614e-13, second_charge=7.9874e-13, third_charge=8.0026e-13, last_charge=8.0128e-13, low_packet_error_pct=0.2398, first_packet_error_pct=-0.48302, second_packet_error_pct=-0.15754, third_packet_error_pct=0.032975, last_packet_error_pct=0.15996, quick_sensor_current=-5.0149e-10, quick_first_charge=8.2819e-13, quick_first_packet_error_pct=3.5235
   row range_change_packet, met on the schematic: -0.483025 % (at least -1, at most 1) at fast_passives_wcs

range_change at slow_passives_bcs (115 s)

::

   range_change slow_passives_bcs: sensor_current=-4.5064e-10, low_charge=7.9885e-13, first_charge=7.9613e-13, second_charge=7.9867e-13, third_charge=7.9912e-13, last_charge=7.9897e-13, low_packet_error_pct=-0.14384, first_packet_error_pct=-0.48368, second_packet_error_pct=-0.16669, third_packet_error_pct=-0.11052, last_packet_error_pct=-0.129, quick_sensor_current=-4.999e-10, quick_first_charge=8.1109e-13, quick_first_packet_error_pct=1.3869
   row range_change_packet, met on the schematic: -0.483675 % (at least -1, at most 1) at slow_passives_bcs

overload at slow_cold_high (356 s)

::

   overload slow_cold_high: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at slow_cold_high

overload at fast_hot_low (367 s)

::

   overload fast_hot_low: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at fast_hot_low

overload at fast_passives_wcs (368 s)

::

   overload fast_passives_wcs: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at fast_passives_wcs

overload at slow_passives_bcs (360 s)

::

   overload slow_passives_bcs: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at slow_passives_bcs
