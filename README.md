# imara-pulse

imara-pulse is a synchronous charge-balancing current-to-frequency converter for the amperometric glucose and lactate channel of an implantable monitoring chip, on IHP SG13G2 with sg13_lv devices. A low-voltage cascode PMOS mirror copies the working-electrode current I_S onto a 4 pF integration capacitor. At every rising clock edge a kit flip-flop samples a comparator that compares the integration node `integ` with V_REF, and when `integ` is above V_REF a drain-steered unit-array NMOS mirror removes I_B for exactly one clock period. Each packet is 0.8 pC, so the pulse rate is f_CLK I_S / I_B, independent of the capacitor.

I_B never stops. When it is not steered out of `integ` it is drawn from `vdump`, so every unit of the discharge mirror stays at one operating point and every packet carries the same charge.

```
            vdd                                        vref      clk  rst_n  range_hi
             |                                           |        |     |       |
 cell --> [input_mirror] --I_S--> integ --+------> [comparator] -cmp-> [flip-flops] --> pulse, dis, rng, rst_q_n
  (we)     LV cascode PMOS 1:1            |            ^ tail           |  steer A, steer B, en_hi
                                      [C_INT 4 pF]     |                v
 iref --> [bias_distributor] --vbn,vcn-----------------+--------> [discharge_mirror] <-- vdump
                                                         unit 1 on pair A, units 2 to 10 on pair B
```

| range | range_hi | I_S | I_B | f_CLK | full scale (I_B / 4) |
|---|---|---|---|---|---|
| low | 0 | 0.5 to 10 nA | 40 nA | 50 kHz | 12.5 kHz |
| high | 1 | 5 to 100 nA | 400 nA | 500 kHz | 125 kHz |

## Results

The converter's figures come from a whole `signoff run signoff/imara_pulse.toml` in the work tree at commit 8e7b925 (2026-12-24, 22:37 to 23:43). Every bench that holds the drawn core (input mirror, discharge mirror with its reference unit and integration capacitor) simulates Magic's extraction of it. The bias distributor, the comparator and the kit logic are simulated from their netlists, with estimated wire loads and junction areas. In that run one mismatch sample stopped on an operating point that ngspice had found by source stepping, which the mismatch command then refused. The command now accepts an operating point that a later method of ngspice finds, so the mismatch rows come from `signoff sim signoff/imara_pulse.toml gain_mismatch --samples 20` after that change. The core's own figures come from `signoff run signoff/core.toml`. The rows of the behavioural model, the gated counter and its flow come from `signoff sim` of the benches model_inl, model_agree, counter and flow in the work tree before the commit that added them (2026-12-25); the model's rows take that corner's block runs of the extracted core, and the counter and flow rows have no corner (the flow reports the worse of the kit's slow and fast Liberty corners). Rows not listed are open, and `signoff/pending` says why.

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| function_typ, f_out error at 2 nA, low range | within ±5 % | +0.25 % | | | typ |
| function_low, f_out error at 10 nA | within ±5 % | 0.00 % | 0.00 % | 0.00 % | gain_low |
| function_high, f_out error at 100 nA | within ±5 % | 0.00 % | 0.00 % | 0.00 % | gain_high |
| gain_low, slope 5 to 10 nA | within ±3 % | 0.00 % | 0.00 % | -0.25 % | gain_low |
| gain_high, slope 50 to 100 nA | within ±3 % | 0.00 % | -0.25 % | -0.25 % | gain_high |
| gain_low_mismatch, 3 sigma over 20 seeds | within ±4 % | -2.99 to +2.97 % | | | gain_mismatch |
| gain_high_mismatch, 3 sigma over 20 seeds | within ±4 % | -1.66 to +1.76 % | | | gain_mismatch |
| window_low, least margin to 0.35 to 0.75 V | at least 0 mV | 88.5 mV | 116.4 mV | 63.1 mV | gain_low |
| window_high | at least 0 mV | 89.8 mV | 95.8 mV | 66.4 mV | gain_high |
| startup, clocks to the first settled pulse | at most 50 | 34 | 29 | 34 | startup |
| stability_input, phase margin | at least 45 deg | 60.8 deg | 63.3 deg | 57.9 deg | stability |
| stability_bias, phase margin | at least 45 deg | 73.1 deg | 73.4 deg | 72.6 deg | stability |
| leakage, net current into integ, 0.35 to 0.75 V | at most 100 pA | | | 32.6 pA | leak |
| noise_low, 1 Hz to 1 kHz at 10 nA | at most 10 pA rms | 6.61 pA rms | 6.61 pA rms | | noise |
| power_low at 10 nA | at most 0.5 uW | 0.301 uW | | | gain_low |
| power_high at 100 nA | at most 3 uW | 1.181 uW | | | gain_high |
| overload_edges (own row), clocks without a pulse edge at 2 I_B, low range | at most 0 | 0 | 0 | 0 | overload |
| we_level_min (own row), lowest ``we`` | at least 0.10 V | 0.380 V | 0.142 V | 0.648 V | we_level |
| range_change_packet (own row), first high-range packet | within ±1 % | -0.47 % | -0.60 % | -0.34 % | range_change |
| core_leakage, drawn core alone, extracted | at most 100 pA | | | 27.3 pA | core_leak |
| inl_low, INL over 0.5 to 10 nA (model) | at most 0.5 % FS | 0.022 % | 0.027 % | 0.033 % | model_inl |
| inl_high, INL over 5 to 100 nA (model) | at most 0.5 % FS | 0.059 % | 0.024 % | 0.031 % | model_inl |
| model_agree_low, model against the whole circuit at 10, 17, 25 % of I_B | within 1 % | 0.00 % | 0.22 % | 0.25 % | model_agree |
| model_agree_high | within 1 % | 0.00 % | 0.25 % | 0.25 % | model_agree |
| counter_bench, counter_reset: failures, unknown outputs | 0, 0 | 0, 0 | | | counter |
| flow_setup, flow_hold, flow_route: routed counter, 5 % derate | at least 0 ns, 0 ns; 0 | 984.95 ns, 0.095 ns; 0 | | | flow |

The stretch rows read 32.6 pA against 30 pA (leakage) and 6.61 pA rms against 5 pA rms (noise), both missed. The noise figure is an estimate from .noise of the input mirror and the duty-weighted I_B branch, quantisation excluded. The drawn core passes DRC with zero errors in the kit's decks and matches its schematic in LVS, and its area is 25,715 um² (228.9 by 112.4 um).

`make mismatch-loop` ran the whole circuit for seeds 1 to 3 in both ranges (400-clock records, extracted core, typical corner, 2026-12-24) beside the block method's figure for the same device draws. Every seed agrees within the stated tolerance of 0.8 points, which is one clock more or less over a record:

| seed | range | block method | whole circuit | difference |
|---|---|---|---|---|
| 1 | low | 0.00 % | 0.00 % | 0.00 |
| 1 | high | 0.00 % | -0.25 % | -0.25 |
| 2 | low | -0.74 % | -1.00 % | -0.25 |
| 2 | high | -0.74 % | -1.26 % | -0.52 |
| 3 | low | +0.76 % | +0.25 % | -0.51 |
| 3 | high | -0.25 % | -0.25 % | 0.00 |

`.ci/run` on a clean clone of commit 12f8a67 (2026-12-25, 04:46 to 06:19, HOME empty) ended SIGNOFF PASS on both configurations and gave every figure of the table above unchanged. It took 93 min: `make check` 5569 s, of which the converter's spec check 5107 s with up to 33 simulations side by side on the eight cores and its three faults 421 s. The fault `counter_rising_edge` read 124 failures in the counter bench, `output_cascode_length` read an INL of 0.84 % (typ), 33.8 % (slow) and 0.80 % (fast) in the high range, and `dead_discharge_cascode` gave no settled pulse in 160 clocks. In the sign-off run at commit 8e7b925 the spec check took 65 min on eight cores, with four more whole-circuit transients of `make mismatch-loop` sharing them, and no transient stopped. The typical-corner run of 425 clocks at 2 nA (`signoff sim signoff/imara_pulse.toml typ`) took 24 min on one thread with about seven simulations on the eight cores, above the plan's 10 min (`signoff/pending`, row run_time). The IP holds 316 MOS: input mirror 22, bias distributor 4, discharge mirror 117, comparator 23, kit logic 150. The extraction of the core adds 22 dummy devices and 1.3 pF of wiring.

`.ci/run` on a clean clone of commit 71406e5 (2026-12-25, 11:15 to 13:05, HOME empty), whose changes to the signed-off benches are three more saved nodes in the whole-circuit decks and the ngspice runner that keeps stderr apart, ended SIGNOFF PASS on both configurations, and the worst figure of every row in its report is the one in the table above. It took 109 min: `make check` 6560 s, of which the spec check 6038 s and the three faults 478 s, with up to 25 whole-circuit transients at about 27 min of CPU each. A typical-corner overload run timed with and without the three saved nodes afterwards took 112 s and 119 s side by side, so the longer CI is not theirs.

## Quick start

On a machine with the tools below, you set up the Python side and run the whole circuit with these two commands:

```
python3 -m pip install -r requirements.txt
make typ RANGE=low IS=2n
```

`make typ` builds the gated counter into a library for ngspice's d_cosim (`make counter-lib`, with Verilator), simulates the whole circuit with the counter at the typical corner, prints the simulated clock every 30 s, and ends with the pulse count of the 400-clock record, the output frequency and its error against f_CLK I_S / I_B, then the counter's last valid code (k = 8) beside the clocks with `dis` high in that gate counted from the waves. The run covers the first valid code, which comes 512 clocks after the release of reset because the counter withholds its first gate, so it lasts 516 clocks at 2 nA and about 22 minutes on one thread (21.6 min, 13 = 13 in the run recorded in `doc/counter_runs.rst`). You select the high range with `RANGE=high`, and you can give `IS` any current up to I_B / 2.

| command | what it does |
|---|---|
| `make check` | the test command: the measurement and model tests (pytest), then the drawn core and `signoff run` on both configurations in `signoff/` |
| `make layout` | draws the core with `layout/core.py`, then runs DRC, LVS, the extraction and the extracted core's leakage bench through `signoff run signoff/core.toml` |
| `make bench BENCH=leak CORNER=fast` | one sign-off bench at one corner |
| `make crossings` | each block bench at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make mismatch-loop SEEDS=1,2,3` | whole-circuit gain error of a few mismatch samples beside the block method's figure, outside CI (hours) |
| `make mismatch-corners` | the block method of gain_mismatch for 20 samples at typ, slow and fast, with the correlation of the mirror and I_B errors, recorded in `doc/mismatch_corners.rst` (about 15 min) |
| `make stability-cells` | the input loop's phase margin over a grid of cells (Cdl 0.1 nF to 1 uF, Rsol 100 Ohm and 10 kOhm, a potentiostat referred to `we` of 10 kHz and 1 MHz) at three corners, recorded in `doc/stability_cells.rst` (about 3 min) |
| `make held-stage` | the held input stage (`analog/input_mirror_held.spice`, not yet in the converter) as a block at typ, slow and fast: `we` against `vwe`, the loop margin over the same grid of cells, the noise against Cdl, the recovery from a step and 2 s at zero input, recorded in `doc/held_stage.rst` (about 1.5 min) |
| `make plots` | redraws the datasheet plots from the last sign-off run |
| `python3 -m imara.model --range high --is 37n --gate 20m` | the behavioural model: count, error and noise of one gate, from the committed typical-corner parameters, in well under a second |
| `make model-params` | block runs of the bench model_inl at the typical corner, written to `imara/data/typ.toml` and its noise spectra |
| `make model-plots` | redraws the model's datasheet plots (transfer and INL, noise spectrum, resolution against gate time) |
| `make flow` | the gated counter through the kit's stock OpenROAD flow, with its slacks and route violations |
| `make reset-release`, `make range-switch` | whole-circuit runs with the gated counter through d_cosim, recorded in `doc/counter_runs.rst` |

`python3 -m imara.model --range high --is 37n --gate 20m` prints the count of one gate, its error against f_CLK T I_S / I_B and the noise of the reading, from `imara/data/typ.toml`, which `make model-params` writes from the typical corner's block runs (you can give another corner's file with `--params FILE`, such as the `model.toml` that the bench model_inl leaves in its run folder). It needs no simulator and takes about 0.1 s.

`make flow` runs the gated counter through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) with `flow/run.sh`, then prints the worst setup and hold slack over the slow and fast Liberty corners and the detailed-route violations. The build goes to `build/flow`. Every register takes the converter's outputs on the falling edge of clk, so `flow/gated_counter.sdc` times inputs and outputs as half-period paths of the 2 us clock, with a 5 % derate on cells and nets. In the run of `signoff sim signoff/imara_pulse.toml flow` the routed counter holds 472 cells (61 flip-flops, fill cells not counted) of 7,298 um² in a die of 140.3 by 140.3 um, with no detailed-route violation. The setup slack is 984.95 ns at slow and 986.21 ns at fast, and the hold slack 0.374 ns at slow and 0.095 ns at fast. The flow takes about 1.6 min on two cores, and you can set `NUM_CORES` to use more.

CI runs `.ci/run`, which installs the packages and calls `make check`.

You need ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module, Python 3.11 with pytest and matplotlib, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command of this workplace. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| we | analog | 0.14 V (slow, 100 nA) to 1.09 V (fast, 0.5 nA), see the datasheet | working-electrode current input, I_S flows out of the pin into the cell; compensated for a potentiostat of 100 kHz or more |
| iref | analog | 40 nA into the pin, at 0.53 V (fast) to 0.77 V (slow), low range (`make stability-cells`, extracted core) | reference current from the chip's bias generator |
| vref | analog | 0.60 V | comparator threshold |
| vdump | analog | 0.50 V | dump node of the discharge steering, sources I_B (1 - d) |
| clk | digital in | 50 or 500 kHz | conversion clock |
| range_hi | digital in | 0 or 1 | range select, taken at the next rising clock edge |
| rst_n | digital in | active low | clears the loop, must be low while clk is stopped |
| pulse | digital out | | high in the second half of each discharge clock, one rising edge per packet at any duty |
| dis | digital out | | high for each discharge clock |
| rng, rst_q_n | digital out | | range and reset re-timed to clk |
| vdd, vss | supply | 1.08 to 1.32 V | |

`dis`, `rng` and `rst_q_n` change a few hundred picoseconds after the rising edge of clk. If your counter shares the clock, it must capture them on the falling edge, half a period later, so that clock skew between the two cannot split a count.

## Simulation notes

The whole-circuit benches use trapezoidal integration with `reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1` and a largest step of 1/80 of the clock period. The clock's 10 ns edges are built from ten 1 ns steps, whose corners keep the time step small while the kit flip-flops switch. With looser tolerances the truncation-error control steps across the femtofarad nodes of the flip-flops and Newton iteration settles a latch in the wrong state, and the measurement code refuses any run in which `dis` changes between clock edges (design note "Whole-circuit runs: flip-flop state lost with default tolerances"). A Newton solve that diverges through a flip-flop or the comparator's decision leaves a NaN that the kit's OSDI models never recover from, so ngspice stops with "timestep too small". The whole-circuit command `imara.whole` then simulates that point again with a largest step of T/100 and T/125, and prints a note for each stop (design note "Whole-circuit runs: transients stop at the iref node"). Every ngspice run writes its stdout and its stderr to files of their own (`imara/spice.py`), because a note on stderr can land in the middle of a measure line; figures are read from stdout, and errors are looked for in both.

Two benches of one sign-off run can hold the same record: gain_low and model_agree both simulate the low-range deck at 10 nA, and gain_high and model_agree the high-range deck at 100 nA. The bench that reaches such a record first simulates it in a folder of its own under the run's `spec/shared_records`, and the other takes its files when it is done. The key is the whole deck with the content of every file it includes, comments aside, so only an identical simulation is shared. This saves six of the 31 whole-circuit records of a sign-off run. `make signoff` gives `signoff run` sixteen job slots (`SIGNOFF_JOBS`), so that all ten long whole-circuit benches start at once and share the cores, instead of the last two starting only when the others end.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one subcircuit a block, the drawn core `core.spice` and the top `imara_pulse.spice` |
| layout/ | the core's drawing script and its picture |
| benches/ | ngspice decks, and bench-only models in `lib/` |
| imara/ | measurement code, the ngspice runner (`spice.py`), the whole-circuit runners, the behavioural model and its parameter runs; `imara/data/` holds the generated typical-corner parameters |
| rtl/, tb/ | the gated counter in SystemVerilog and its Icarus testbenches |
| flow/ | the counter's OpenROAD flow configuration, constraints and script |
| tests/ | pytest, with `cases/` and `faults/` |
| signoff/ | the configurations, the locked limits copies and `pending` |
| doc/ | design review table, datasheet, crossings record and design-failure notes |
