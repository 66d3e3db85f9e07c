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

Every figure below comes from the schematic (no layout is drawn yet), simulated by ngspice 45 in a whole `signoff run signoff/imara_pulse.toml` on a clean clone, the CI run of 2026-12-24. The bench and corner of each figure are named. Rows not listed are open, and `signoff/pending` says why.

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| function_typ, f_out error at 2 nA, low range | within ±5 % | +0.25 % (21 pulses, 2506.3 Hz) | | | typ |
| function_low, f_out error at 10 nA | within ±5 % | stopped | stopped | 0.00 % | gain_low |
| function_high, f_out error at 100 nA | within ±5 % | 0.00 % | stopped | 0.00 % | gain_high |
| gain_low, slope 5 to 10 nA | within ±3 % | stopped | stopped | -2.04 % | gain_low |
| gain_high, slope 50 to 100 nA | within ±3 % | 0.00 % | stopped | -0.25 % | gain_high |
| window_low, least margin to 0.35 to 0.75 V | at least 0 mV | stopped | stopped | 62.2 mV | gain_low |
| window_high | at least 0 mV | 81.8 mV | stopped | 60.9 mV | gain_high |
| startup, clocks to the first settled pulse | at most 50 | 37 | 35 | 36 | startup |
| leakage, net current into integ, 0.35 to 0.75 V | at most 100 pA | | | 43.2 pA | leak |
| noise_low, 1 Hz to 1 kHz at 10 nA | at most 10 pA rms | 6.69 pA rms | 6.59 pA rms | | noise |
| power_high at 100 nA | at most 3 uW | 1.018 uW | | | gain_high |
| power_low at 10 nA | at most 0.5 uW | stopped | | (0.431 uW) | gain_low |
| gain_low_mismatch, gain_high_mismatch | within ±4 % at 3 sigma | not simulated | | | gain_low, gain_high |

"Stopped" marks a transient that ngspice ended with "timestep too small" before its record was complete (the design note "Whole-circuit runs: transients stop at the iref node"). The fast-corner gain_low figures come from the waves of that sign-off run, measured by the corrected synchronous check; the run itself refused them with a check that was too strict about the clock edge. The power in brackets is at a corner that the row does not judge. The stretch rows read 43.2 pA against 30 pA (leakage) and 6.69 pA rms against 5 pA rms (noise), both missed. The runs are those of the CI run of 2026-12-24, in which the MOS count of the IP was 292 and one 425-clock transient took 57 minutes with twelve other runs sharing eight cores.

## Quick start

On a machine with the tools below, these two commands set up the Python side and run the whole circuit:

```
python3 -m pip install -r requirements.txt
make typ RANGE=low IS=2n
```

`make typ` simulates the whole circuit at the typical corner and prints the pulse count of the 400-clock record and the output frequency against f_CLK I_S / I_B. A run takes about half an hour, because the strict time-step control below puts a few hundred time points on every clock edge. `RANGE=high` selects the high range, and `IS` takes any current up to I_B / 2. `make plots` redraws the datasheet plots from the last sign-off run. The test command is `make check`, which runs the measurement tests (pytest) and then `signoff run signoff/imara_pulse.toml`. CI runs `.ci/run`, which installs the packages and calls `make check`.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the sign-off command of this workplace. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| we | analog | vdd - 0.2 to vdd - 1 V | working-electrode current input, I_S flows out of the pin into the cell |
| iref | analog | 40 nA into the pin, about 0.45 to 0.7 V | reference current from the chip's bias generator |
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

The whole-circuit benches use trapezoidal integration with `reltol=1e-4 abstol=1e-15 chgtol=1e-18 trtol=1`. With the default tolerances the truncation-error control ignores the femtofarad internal nodes of the kit flip-flops, ngspice takes steps of microseconds across their transitions, and Newton iteration then settles the latches in the wrong state (the design note "Whole-circuit runs: flip-flop state lost with default tolerances" in doc/notes). The strict tolerances put a few hundred time points on every clock edge, which sets the run time, and the measurement code refuses any run in which `dis` changes between clock edges.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one subcircuit a block, and the top `imara_pulse.spice` |
| benches/ | ngspice decks, and bench-only models in `lib/` |
| imara/ | measurement code and the whole-circuit runners |
| tests/ | pytest, with `cases/` and `faults/` |
| signoff/ | the configuration, the locked limits copy and `pending` |
| doc/ | design review table, datasheet and design-failure notes |
