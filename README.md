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

The converter's figures come from a whole `signoff run signoff/imara_pulse.toml` in the work tree at commit 8e7b925 (2026-12-24, 22:37 to 23:43). Every bench that holds the drawn core (input mirror, discharge mirror with its reference unit and integration capacitor) simulates Magic's extraction of it. The bias distributor, the comparator and the kit logic are simulated from their netlists, with estimated wire loads and junction areas. In that run one mismatch sample stopped on an operating point that ngspice had found by source stepping, which the mismatch command then refused. The command now accepts an operating point that a later method of ngspice finds, so the mismatch rows come from `signoff sim signoff/imara_pulse.toml gain_mismatch --samples 20` after that change. The core's own figures come from `signoff run signoff/core.toml`. Rows not listed are open, and `signoff/pending` says why.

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
| overload_edges (own row), clocks without a pulse edge at 2 I_B | at most 0 | 0 | 0 | 0 | overload |
| we_level_min (own row), lowest ``we`` | at least 0.10 V | 0.380 V | 0.142 V | 0.648 V | we_level |
| range_change_packet (own row), first high-range packet | within ±1 % | -0.47 % | -0.60 % | -0.34 % | range_change |
| core_leakage, drawn core alone, extracted | at most 100 pA | | | 27.3 pA | core_leak |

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

In the sign-off run at commit 8e7b925 the spec check took 65 min on eight cores, with four more whole-circuit transients of `make mismatch-loop` sharing them, and no transient stopped. The typical-corner run of 425 clocks at 2 nA (`signoff sim signoff/imara_pulse.toml typ`) took 24 min on one thread with about seven simulations on the eight cores, above the plan's 10 min (`signoff/pending`, row run_time). The IP holds 316 MOS: input mirror 22, bias distributor 4, discharge mirror 117, comparator 23, kit logic 150. The extraction of the core adds 22 dummy devices and 1.3 pF of wiring.

## Quick start

On a machine with the tools below, these two commands set up the Python side and run the whole circuit:

```
python3 -m pip install -r requirements.txt
make typ RANGE=low IS=2n
```

`make typ` simulates the whole circuit at the typical corner, prints the simulated clock every 30 s, and ends with the pulse count of the 400-clock record, the output frequency and its error against f_CLK I_S / I_B. A run takes about 15 minutes on one thread. `RANGE=high` selects the high range, and `IS` takes any current up to I_B / 2.

| command | what it does |
|---|---|
| `make check` | the test command: the measurement and model tests (pytest), then the drawn core and `signoff run` on both configurations in `signoff/` |
| `make layout` | draws the core with `layout/core.py`, then runs DRC, LVS, the extraction and the extracted core's leakage bench through `signoff run signoff/core.toml` |
| `make bench BENCH=leak CORNER=fast` | one sign-off bench at one corner |
| `make crossings` | each block bench at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make mismatch-loop SEEDS=1,2,3` | whole-circuit gain error of a few mismatch samples beside the block method's figure, outside CI (hours) |
| `make plots` | redraws the datasheet plots from the last sign-off run |

CI runs `.ci/run`, which installs the packages and calls `make check`.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module, Python 3.11 with pytest and matplotlib, and `signoff`, the sign-off command of this workplace. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| we | analog | 0.14 V (slow, 100 nA) to 1.09 V (fast, 0.5 nA), see the datasheet | working-electrode current input, I_S flows out of the pin into the cell; compensated for a potentiostat of 100 kHz or more |
| iref | analog | 40 nA into the pin, about 0.53 to 0.77 V | reference current from the chip's bias generator |
| vref | analog | 0.60 V | comparator threshold |
| vdump | analog | 0.50 V | dump node of the discharge steering, sources I_B (1 - d) |
| clk | digital in | 50 or 500 kHz | conversion clock |
| range_hi | digital in | 0 or 1 | range select, taken at the next rising clock edge |
| rst_n | digital in | active low | clears the loop, must be low while clk is stopped |
| pulse | digital out | | high in the second half of each discharge clock, one rising edge per packet at any duty |
| dis | digital out | | high for each discharge clock |
| rng, rst_q_n | digital out | | range and reset re-timed to clk |
| vdd, vss | supply | 1.08 to 1.32 V | |

`dis`, `rng` and `rst_q_n` change a few hundred picoseconds after the rising edge of clk. A counter that shares the clock must capture them on the falling edge, half a period later, so that clock skew between the two cannot split a count.

## Simulation notes

The whole-circuit benches use trapezoidal integration with `reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=1` and a largest step of 1/80 of the clock period. The clock's 10 ns edges are built from ten 1 ns steps, whose corners keep the time step small while the kit flip-flops switch. With looser tolerances the truncation-error control steps across the femtofarad nodes of the flip-flops and Newton iteration settles a latch in the wrong state, and the measurement code refuses any run in which `dis` changes between clock edges (design note "Whole-circuit runs: flip-flop state lost with default tolerances"). A Newton solve that diverges through a flip-flop or the comparator's decision leaves a NaN that the kit's OSDI models never recover from, so ngspice stops with "timestep too small". The whole-circuit command `imara.whole` then simulates that point again with a largest step of T/100 and T/125, and prints a note for each stop (design note "Whole-circuit runs: transients stop at the iref node").

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one subcircuit a block, the drawn core `core.spice` and the top `imara_pulse.spice` |
| layout/ | the core's drawing script and its picture |
| benches/ | ngspice decks, and bench-only models in `lib/` |
| imara/ | measurement code and the whole-circuit runners |
| tests/ | pytest, with `cases/` and `faults/` |
| signoff/ | the configurations, the locked limits copies and `pending` |
| doc/ | design review table, datasheet, crossings record and design-failure notes |
