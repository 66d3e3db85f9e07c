imara-pulse datasheet
=====================

imara-pulse converts the working-electrode current of an amperometric cell into clock-synchronous pulses. The input mirror copies I_S onto a 4 pF integration capacitor. At every rising clock edge the comparator's decision is sampled, and when ``integ`` is above V_REF the discharge mirror removes I_B for exactly one clock period, 0.8 pC a packet. The pulse rate is

   f_out = f_CLK I_S / I_B

and does not depend on the capacitor. I_B runs all the time. Between packets it is drawn from ``vdump``, so each unit of the discharge mirror stays at one operating point.

Every figure in this datasheet names its source and the run that made it. The converter's rows come from the schematic, with estimated wire loads and junction areas, simulated by ngspice 45 through the sign-off benches named beside them. The drawn core (input mirror, discharge mirror and integration capacitor) is signed off on its own from the extracted layout, and its figures say so.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Process
     - IHP SG13G2, sg13_lv devices
   * - V_REF
     - 0.60 V, no DC current
   * - vdump
     - 0.50 V, sources I_B (1 - d)
   * - I_REF into iref
     - 40 nA, from a source of 100 GOhm or more
   * - Clock
     - 50 kHz (low range) or 500 kHz (high range)
   * - Potentiostat on the cell
     - bandwidth of 100 kHz or more, cell held 0.6 V from ``we``

Ranges
------

.. list-table::
   :header-rows: 1

   * - Range
     - range_hi
     - I_S
     - I_B
     - f_CLK
     - Units on
     - Full scale f_out
   * - low
     - 0
     - 0.5 to 10 nA
     - 40 nA
     - 50 kHz
     - 1
     - 12.5 kHz
   * - high
     - 1
     - 5 to 100 nA
     - 400 nA
     - 500 kHz
     - 10
     - 125 kHz

Full scale is I_S = I_B / 4. The loop keeps balancing up to I_S = I_B. Above that ``integ`` sits at the top rail and every clock discharges, and ``pulse`` still gives one rising edge a clock.

Integration window
------------------

With V_REF = 0.60 V and C_INT = 4 pF a packet moves ``integ`` by 0.2 V. In steady state the node stays between V_REF - (1 - d) 0.2 V and V_REF + d 0.2 V plus the comparator's hysteresis, where d = I_S / I_B is at most 0.25 in range. Every block is designed to work with ``integ`` anywhere in the working window of 0.35 to 0.75 V. A record starts at the first settled pulse, the first pulse that follows a clock without discharge after the last pair of consecutive discharge clocks.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow
     - fast
     - Bench
   * - f_out error, low range, 2 nA
     - within ±5 %
     - +0.25 %
     -
     -
     - typ
   * - f_out error, low range, 10 nA
     - within ±5 %
     - stopped
     - stopped
     - 0.00 %
     - gain_low
   * - f_out error, high range, 100 nA
     - within ±5 %
     - 0.00 %
     - stopped
     - 0.00 %
     - gain_high
   * - Gain error, 5 to 10 nA
     - within ±3 %
     - stopped
     - stopped
     - -2.04 %
     - gain_low
   * - Gain error, 50 to 100 nA
     - within ±3 %
     - 0.00 %
     - stopped
     - -0.25 %
     - gain_high
   * - Window margin, low range
     - at least 0 mV
     - stopped
     - stopped
     - 62.2 mV
     - gain_low
   * - Window margin, high range
     - at least 0 mV
     - 81.8 mV
     - stopped
     - 60.9 mV
     - gain_high
   * - Start-up, clocks to the first settled pulse
     - at most 50
     - 37
     - 35
     - 36
     - startup
   * - Zero-point leakage, 70 C
     - at most 100 pA
     -
     -
     - 43.2 pA
     - leak
   * - Input-referred noise, 1 Hz to 1 kHz, 10 nA
     - at most 10 pA rms
     - 6.69 pA rms
     - 6.59 pA rms
     -
     - noise
   * - Power, high range, 100 nA
     - at most 3 uW
     - 1.018 uW
     -
     -
     - gain_high
   * - Power, low range, 2 nA
     -
     - 0.199 uW
     -
     -
     - typ

Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C; fast is ff, 1.32 V, 70 C. "Stopped" marks a transient that ngspice ended with "timestep too small" before its record was complete. Every figure comes from the schematic in the CI run of 2026-12-24. The mismatch rows were not simulated, and the noise figure is an estimate from .noise of the input mirror and the duty-weighted I_B branch, quantisation excluded.

Block figures
-------------

These come from the block benches that were run while the blocks were sized, at each corner. They are schematic figures from scratch decks, not from the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - typ
     - slow
     - fast
   * - input mirror
     - I_out / I_S, 2 to 100 nA, out 0.35 to 0.75 V
     - 0.9998 to 1.0003
     - 0.9994 to 1.0000
     - 0.9999 to 1.0027
   * - input mirror
     - I_out / I_S at 0.5 nA
     - 1.0005 to 1.0012
     - 0.9998 to 1.0001
     - 1.0093 to 1.0136
   * - input mirror
     - ``we`` at 0.5 / 10 / 100 nA
     - 0.78 / 0.58 / 0.36 V
     - 0.51 / 0.33 / 0.12 V
     - 1.09 / 0.87 / 0.63 V
   * - input mirror
     - mismatch sigma of I_out / I_S, 20 seeds
     - 0.49 % at 7.5 nA, 0.27 % at 75 nA
     -
     -
   * - discharge mirror
     - I_B / (n I_REF), integ 0.35 to 0.75 V
     - -0.09 to +0.02 %
     - -0.15 to -0.07 %
     - -0.04 to +0.09 %
   * - discharge mirror
     - mismatch sigma of unit 1 / I_REF and of ten units / 10 I_REF, 20 seeds
     - 1.74 %, 1.29 %
     -
     -
   * - bias distributor
     - vbn / vcn
     - 0.348 / 0.446 V
     - 0.402 / 0.489 V
     - 0.289 / 0.398 V
   * - comparator
     - delay at 10 mV overdrive, low / high range
     - 0.94 to 1.09 / 0.29 to 0.33 us
     - 1.06 to 1.27 / 0.29 to 0.34 us
     - 0.74 to 0.80 / 0.28 to 0.31 us
   * - comparator
     - hysteresis, low / high range
     - 8.1 / 5.9 mV
     - 9.6 / 6.4 mV
     - 4.8 / 4.3 mV
   * - comparator
     - supply current, low / high range
     - 40 to 54 / 160 to 218 nA
     - 40 to 50 / 159 to 207 nA
     - 49 to 67 / 167 to 235 nA

Plots
-----

.. image:: plots/loop_2n.png

``integ``, ``dis`` and ``pulse`` at 2 nA in the low range, typical corner (bench typ, schematic). Each packet moves ``integ`` by 0.19 V, and ``pulse`` rises in the second half of each discharge clock.

.. image:: plots/startup.png

Start-up from a 10 us supply ramp with every node and the cell at 0 V, low range, 10 nA, typical corner (bench startup, schematic). The cell's 1 nF double layer charges through the input mirror first, so ``integ`` sits at the top rail and every clock discharges until the cell has settled.

Application notes
-----------------

- Hold rst_n low while clk is stopped. Charge that the sensor delivers while the loop is held is not counted.
- range_hi is taken at the next rising clock edge, so a packet in flight is never cut. The first gate of a counter after a range change or a reset mixes states and must be discarded.
- ``dis``, ``rng`` and ``rst_q_n`` change a few hundred picoseconds after the rising clock edge. A counter on the same clock must capture them on the falling edge.
- The input loop is compensated for a potentiostat of 100 kHz bandwidth or more, and for ``we`` driven by a current source alone. A slower potentiostat loads ``we`` through the cell's double layer like a negative resistance below about 1.6 kHz and lowers the phase margin (37 degrees at 30 kHz, fast corner, block run of the stability bench).
- ``we`` moves with I_S, corner and supply. The potentiostat must drive the counter side of the cell 0.6 V below it, which needs a negative rail at the slow corner:

  .. list-table::
     :header-rows: 1

     * - Corner
       - ``we``, 0.5 to 100 nA
       - Counter side
     * - typ
       - 0.38 to 0.78 V
       - -0.22 to +0.18 V
     * - slow
       - 0.14 to 0.52 V
       - -0.46 to -0.08 V
     * - fast
       - 0.65 to 1.09 V
       - +0.05 to +0.49 V

  These come from the bench we_level on the schematic, with ``integ`` at 0.35 and 0.75 V. The project's row we_level_min holds ``we`` at 0.10 V or more.
- After a 5 % step of I_S the input settles to 1 % in about 50 us (bench step_input, schematic, 100 nA, ``we`` unloaded by the cell, overshoot 2 to 4 % over the corners).
- The iref pin sits at about 0.58 V at typical and 0.70 V at slow, which sets the compliance the chip's bias generator needs.

Open points
-----------

The rows that are not met yet, and the parts not built yet, are listed in ``signoff/pending`` with their reasons. The mismatch rows are not simulated on the whole circuit, because their 40 samples of two 400-clock transients each would take longer than CI allows. The block mismatch figures above suggest about 5.5 % (low range) and 4 % (high range) at 3 sigma, so both rows would fail as the circuit stands.
