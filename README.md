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

Every figure below comes from the schematic (no layout is drawn yet), simulated by ngspice 45 through `signoff sim signoff/imara_pulse.toml BENCH --corner CORNER`. The bench and corner of each figure are named. Rows not listed are open, and `signoff/pending` says why.

RESULTS_TABLE

## Quick start

On a machine with the tools below, these two commands set up the Python side and run the whole circuit:

```
python3 -m pip install -r requirements.txt
make typ RANGE=low IS=2n
```

`make typ` simulates the whole circuit at the typical corner and prints the pulse count of the 400-clock record and the output frequency against f_CLK I_S / I_B. `RANGE=high` and any `IS` up to I_B / 2 work too. The test command is `make check`, which runs the measurement tests (pytest) and then `signoff run signoff/imara_pulse.toml`. CI runs `.ci/run`, which installs the packages and calls `make check`.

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

The whole-circuit benches use trapezoidal integration with `reltol=1e-3 abstol=1e-15 chgtol=1e-18 trtol=1`. With the default tolerances the truncation-error control ignores the femtofarad internal nodes of the kit flip-flops, ngspice takes steps of microseconds across their transitions, and Newton iteration then settles the latches in the wrong state (see `doc/notes/flip-flop-time-step.rst`). The strict tolerances put about 150 time points on every clock edge, which sets the run time.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one subcircuit a block, and the top `imara_pulse.spice` |
| benches/ | ngspice decks, and bench-only models in `lib/` |
| imara/ | measurement code and the whole-circuit runners |
| tests/ | pytest, with `cases/` and `faults/` |
| signoff/ | the configuration, the locked limits copy and `pending` |
| doc/ | design review table, datasheet and design-failure notes |
