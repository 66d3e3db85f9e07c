Crossings
=========

Each block bench was simulated once at corners that combine the specification's ranges in ways that no sign-off corner does, by ``make crossings`` (``python -m imara.crossings``), on the schematic. The lines below are what ``signoff sim`` printed for each run.

- slow_cold_high: ss devices, 1.32 V, 0 C, passives wcs
- fast_hot_low: ff devices, 1.08 V, 70 C, passives bcs
- fast_passives_wcs: ff devices, 1.32 V, 70 C, passives wcs
- slow_passives_bcs: ss devices, 1.08 V, 0 C, passives bcs

leak at slow_cold_high (68 s)

::

   leak slow_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   row leakage, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   row leakage_stretch, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
   signoff sim exited with 1: r: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_cold_high/run.log
Not a sign-off. Schematic of input_mirror, integ_cap, bias_distributor, discharge_mirror, comparator and 7 more; runs in build/signoff/crossings.sim.leak/spec

leak at fast_hot_low (3 s)

::

   leak fast_hot_low: worst_current=2.9609e-11, worst_pa=29.609
   row leakage, met on the schematic: 29.60883 pA (at most 100) at fast_hot_low
   row leakage_stretch, met on the schematic: 29.60883 pA (at most 30) at fast_hot_low

leak at fast_passives_wcs (4 s)

::

   leak fast_passives_wcs: worst_current=3.3345e-11, worst_pa=33.345
   row leakage, met on the schematic: 33.34496 pA (at most 100) at fast_passives_wcs
   row leakage_stretch, missed on the schematic: 33.34496 pA (at most 30) at fast_passives_wcs

leak at slow_passives_bcs (64 s)

::

   leak slow_passives_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   row leakage, not measured: 1 of 1 runs gave no value: at slow_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   row leakage_stretch, not measured: 1 of 1 runs gave no value: at slow_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
   signoff sim exited with 1: The operating point could not be simulated successfully. and 4 more; see build/signoff/crossings.sim.leak/spec/leak/slow_passives_bcs/run.log
Not a sign-off. Schematic of input_mirror, integ_cap, bias_distributor, discharge_mirror, comparator and 7 more; runs in build/signoff/crossings.sim.leak/spec

noise at slow_cold_high (3 s)

::

   noise slow_cold_high: mirror_pa=6.1322, branch_pa=4.6234, in_rms_pa=6.5534
   row noise_low, met on the schematic: 6.553431 pA rms (at most 10) at slow_cold_high
   row noise_stretch, missed on the schematic: 6.553431 pA rms (at most 5) at slow_cold_high

noise at fast_hot_low (2 s)

::

   noise fast_hot_low: mirror_pa=6.3986, branch_pa=4.4211, in_rms_pa=6.7697
   row noise_low, met on the schematic: 6.769663 pA rms (at most 10) at fast_hot_low
   row noise_stretch, missed on the schematic: 6.769663 pA rms (at most 5) at fast_hot_low

noise at fast_passives_wcs (3 s)

::

   noise fast_passives_wcs: mirror_pa=6.5, branch_pa=4.4219, in_rms_pa=6.8658
   row noise_low, met on the schematic: 6.865766 pA rms (at most 10) at fast_passives_wcs
   row noise_stretch, missed on the schematic: 6.865766 pA rms (at most 5) at fast_passives_wcs

noise at slow_passives_bcs (3 s)

::

   noise slow_passives_bcs: mirror_pa=6.0912, branch_pa=4.6207, in_rms_pa=6.5147
   row noise_low, met on the schematic: 6.514662 pA rms (at most 10) at slow_passives_bcs
   row noise_stretch, missed on the schematic: 6.514662 pA rms (at most 5) at slow_passives_bcs

stability at slow_cold_high (9 s)

::

   stability slow_cold_high: the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   row stability_bias, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   row stability_input, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench stability exited with 1: error: stability_input.sp: ngspice reported 'error: the mirror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
   signoff sim exited with 1: ror does not copy I_S at 0.5n so the operating point is wrong'; see build/signoff/crossings.sim.stability/spec/stability/slow_cold_high/command.log
Not a sign-off. Schematic of input_mirror, bias_distributor, discharge_mirror, integ_cap, comparator; runs in build/signoff/crossings.sim.stability/spec

stability at fast_hot_low (3 s)

::

   stability fast_hot_low: input_pm_deg=58.07, bias_pm_deg=73.6
   row stability_bias, met on the schematic: 73.6 deg (at least 45) at fast_hot_low
   row stability_input, met on the schematic: 58.07 deg (at least 45) at fast_hot_low

stability at fast_passives_wcs (3 s)

::

   stability fast_passives_wcs: input_pm_deg=62.67, bias_pm_deg=76.42
   row stability_bias, met on the schematic: 76.42 deg (at least 45) at fast_passives_wcs
   row stability_input, met on the schematic: 62.67 deg (at least 45) at fast_passives_wcs

stability at slow_passives_bcs (5 s)

::

   stability slow_passives_bcs: input_pm_deg=58.87, bias_pm_deg=71.25
   row stability_bias, met on the schematic: 71.25 deg (at least 45) at slow_passives_bcs
   row stability_input, met on the schematic: 58.87 deg (at least 45) at slow_passives_bcs

range_change at slow_cold_high (35 s)

::

   range_change slow_cold_high: low_charge=8.0035e-13, first_charge=8.0814e-13, second_charge=7.9499e-13, third_charge=7.9525e-13, last_charge=8.017e-13, low_packet_error_pct=0.044112, first_packet_error_pct=1.018, second_packet_error_pct=-0.62591, third_packet_error_pct=-0.59384, last_packet_error_pct=0.21282
   row range_change_packet, missed on the schematic: 1.017975 % (at least -1, at most 1) at slow_cold_high
   signoff sim exited with 1: 1, third_packet_error_pct=-0.59384, last_packet_error_pct=0.21282
row range_change_packet, missed on the schematic: 1.017975 % (at least -1, at most 1) at slow_cold_high
Not a sign-off. Schematic of bias_distributor, discharge_mirror, comparator; runs in build/signoff/crossings.sim.range_change/spec

range_change at fast_hot_low (28 s)

::

   range_change fast_hot_low: low_charge=8.0067e-13, first_charge=8.2436e-13, second_charge=7.9435e-13, third_charge=7.9377e-13, last_charge=8.0161e-13, low_packet_error_pct=0.083625, first_packet_error_pct=3.0453, second_packet_error_pct=-0.70644, third_packet_error_pct=-0.77911, last_packet_error_pct=0.20176
   row range_change_packet, missed on the schematic: 3.045338 % (at least -1, at most 1) at fast_hot_low
   signoff sim exited with 1: 644, third_packet_error_pct=-0.77911, last_packet_error_pct=0.20176
row range_change_packet, missed on the schematic: 3.045338 % (at least -1, at most 1) at fast_hot_low
Not a sign-off. Schematic of bias_distributor, discharge_mirror, comparator; runs in build/signoff/crossings.sim.range_change/spec

range_change at fast_passives_wcs (26 s)

::

   range_change fast_passives_wcs: low_charge=8.008e-13, first_charge=8.241e-13, second_charge=7.9662e-13, third_charge=7.9432e-13, last_charge=8.0159e-13, low_packet_error_pct=0.10039, first_packet_error_pct=3.0118, second_packet_error_pct=-0.4219, third_packet_error_pct=-0.70978, last_packet_error_pct=0.19831
   row range_change_packet, missed on the schematic: 3.011825 % (at least -1, at most 1) at fast_passives_wcs
   signoff sim exited with 1: third_packet_error_pct=-0.70978, last_packet_error_pct=0.19831
row range_change_packet, missed on the schematic: 3.011825 % (at least -1, at most 1) at fast_passives_wcs
Not a sign-off. Schematic of bias_distributor, discharge_mirror, comparator; runs in build/signoff/crossings.sim.range_change/spec

range_change at slow_passives_bcs (20 s)

::

   range_change slow_passives_bcs: low_charge=7.9986e-13, first_charge=8.0521e-13, second_charge=7.9102e-13, third_charge=7.9323e-13, last_charge=7.9941e-13, low_packet_error_pct=-0.018013, first_packet_error_pct=0.6518, second_packet_error_pct=-1.1231, third_packet_error_pct=-0.84679, last_packet_error_pct=-0.073438
   row range_change_packet, met on the schematic: 0.6518 % (at least -1, at most 1) at slow_passives_bcs

overload at slow_cold_high (108 s)

::

   overload slow_cold_high: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at slow_cold_high

overload at fast_hot_low (104 s)

::

   overload fast_hot_low: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at fast_hot_low

overload at fast_passives_wcs (101 s)

::

   overload fast_passives_wcs: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at fast_passives_wcs

overload at slow_passives_bcs (106 s)

::

   overload slow_passives_bcs: missing_edges=0
   row overload_edges, met on the schematic: 0 edges (at most 0) at slow_passives_bcs
