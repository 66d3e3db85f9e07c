imara-pulse datasheet
=====================

imara-pulse converts the working-electrode current of an amperometric cell into clock-synchronous pulses. The input mirror copies I_S onto a 4 pF integration capacitor. At every rising clock edge the comparator's decision is sampled, and when ``integ`` is above V_REF the discharge mirror removes I_B for exactly one clock period, 0.8 pC a packet. The pulse rate is

   f_out = f_CLK I_S / I_B

and does not depend on the capacitor. I_B runs all the time. Between packets it is drawn from ``vdump``, so each unit of the discharge mirror stays at one operating point.

Every figure in this datasheet names its source and the run that made it. The converter's rows are simulated by ngspice 45 through the sign-off benches named beside them. The drawn core (input mirror, discharge mirror and integration capacitor) enters them as its extracted layout, and the other blocks as schematics with estimated wire loads and junction areas.

Operating conditions
--------------------

You must run the converter within these conditions.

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

Full scale is I_S = I_B / 4. The loop keeps balancing up to I_S = I_B. In the low range, above I_B ``integ`` sits at the top rail, every clock discharges and ``pulse`` still gives one rising edge a clock. In the high range at the slow corner this fails. At 2 I_B the input mirror stops copying, hardly any pulse is given and ``overload`` is not set, so the current reads as almost zero.

Ports and timing
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - we
     - analog
     - working-electrode current input; I_S flows out of the pin into the cell
   * - iref
     - analog
     - 40 nA reference current into the pin
   * - vref
     - analog
     - comparator threshold, 0.60 V
   * - vdump
     - analog
     - dump node of the discharge steering, 0.50 V
   * - clk
     - digital in
     - conversion clock, 50 or 500 kHz
   * - range_hi
     - digital in
     - range select, taken at the next rising clock edge
   * - rst_n
     - digital in
     - active-low reset; hold it low while clk is stopped
   * - pulse
     - digital out
     - high in the second half of each discharge clock, one rising edge per packet at any duty
   * - dis
     - digital out
     - high for each clock that discharges ``integ``
   * - rng, rst_q_n
     - digital out
     - range and reset re-timed to clk
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

``dis``, ``rng`` and ``rst_q_n`` come from kit flip-flops and change a few hundred picoseconds after the rising edge of clk. If you take them into logic of your own, capture them on the falling edge, half a period later, as the gated counter does, so that clock skew between the converter and your logic cannot split a count.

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
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - gain_low
   * - f_out error, high range, 100 nA
     - within ±5 %
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - gain_high
   * - Gain error, 5 to 10 nA
     - within ±3 %
     - 0.00 %
     - 0.00 %
     - -0.25 %
     - gain_low
   * - Gain error, 50 to 100 nA
     - within ±3 %
     - 0.00 %
     - -0.25 %
     - -0.25 %
     - gain_high
   * - Gain error, low range, 3 sigma mismatch, 20 seeds
     - within ±4 %
     - -2.99 to +2.97 %
     -
     -
     - gain_mismatch
   * - Gain error, high range, 3 sigma mismatch, 20 seeds
     - within ±4 %
     - -1.66 to +1.76 %
     -
     -
     - gain_mismatch
   * - Window margin, low range
     - at least 0 mV
     - 88.5 mV
     - 116.4 mV
     - 63.1 mV
     - gain_low
   * - Window margin, high range
     - at least 0 mV
     - 89.8 mV
     - 95.8 mV
     - 66.4 mV
     - gain_high
   * - Start-up, clocks to the first settled pulse
     - at most 50
     - 34
     - 29
     - 34
     - startup
   * - Phase margin, input loop
     - at least 45 deg
     - 60.8 deg
     - 63.3 deg
     - 57.9 deg
     - stability
   * - Phase margin, bias loop
     - at least 45 deg
     - 73.1 deg
     - 73.4 deg
     - 72.6 deg
     - stability
   * - Zero-point leakage, 70 C
     - at most 100 pA
     -
     -
     - 32.6 pA
     - leak
   * - Zero-point leakage of the drawn core, extracted
     - at most 100 pA
     -
     -
     - 27.3 pA
     - core_leak
   * - Input-referred noise, 1 Hz to 1 kHz, 10 nA
     - at most 10 pA rms
     - 6.61 pA rms
     - 6.61 pA rms
     -
     - noise
   * - Power, low range, 10 nA
     - at most 0.5 uW
     - 0.301 uW
     -
     -
     - gain_low
   * - Power, high range, 100 nA
     - at most 3 uW
     - 1.181 uW
     -
     -
     - gain_high
   * - Clocks without a pulse edge at I_S = 2 I_B, low range
     - 0
     - 0
     - 0
     - 0
     - overload
   * - Lowest ``we``
     - at least 0.10 V
     - 0.380 V
     - 0.142 V
     - 0.648 V
     - we_level
   * - First high-range packet after a range change
     - within ±1 %
     - -0.47 %
     - -0.60 %
     - -0.34 %
     - range_change
   * - INL, low range, 0.5 to 10 nA (model)
     - at most 0.5 % FS
     - 0.022 %
     - 0.027 %
     - 0.033 %
     - model_inl
   * - INL, high range, 5 to 100 nA (model)
     - at most 0.5 % FS
     - 0.059 %
     - 0.024 %
     - 0.031 %
     - model_inl
   * - Model against the whole circuit, f_out at 10, 17 and 25 % of I_B, low range, worst
     - within 1 %
     - 0.00 %
     - 0.22 %
     - 0.25 %
     - model_agree
   * - Model against the whole circuit, high range, worst
     - within 1 %
     - 0.00 %
     - 0.25 %
     - 0.25 %
     - model_agree
   * - Gated counter, testbench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     -
     -
     - counter
   * - Gated counter through the OpenROAD flow: worst setup and hold slack, route violations
     - at least 0 ns, 0 ns; 0
     - 984.95 ns, 0.095 ns; 0
     -
     -
     - flow

Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C; fast is ff, 1.32 V, 70 C. Every figure comes from a whole ``signoff run signoff/imara_pulse.toml`` in the work tree at commit 8e7b925 (2026-12-24), except the mismatch rows, which come from ``signoff sim signoff/imara_pulse.toml gain_mismatch --samples 20`` after the mismatch command learned to accept an operating point that ngspice finds by source stepping. Every bench that holds the drawn core simulates its extraction; the bias distributor, the comparator and the kit logic are simulated from their netlists with estimated wire loads. The core's own leakage comes from ``signoff run signoff/core.toml``. ``.ci/run`` on a clean clone of commit 12f8a67 (2026-12-25) ended SIGNOFF PASS and reproduced every figure of this table. The rows of the model, the counter and its flow come from ``signoff sim signoff/imara_pulse.toml BENCH --corner CORNER`` of the benches model_inl, model_agree, counter and flow in the work tree before the commit that added them (2026-12-25), with the extracted core. The model's rows use that corner's block runs, and model_agree compares them with six 400-clock whole-circuit records a corner. The counter and flow rows have no corner: the flow times the kit's slow and fast Liberty corners itself and reports the worse of the two. The noise figure is an estimate from .noise of the input mirror and the duty-weighted I_B branch, quantisation excluded. The drawn core measures 228.9 by 112.4 um (25,715 um²); most of it is the 14 pF of MIM capacitors of the integration node and the input loop's compensation.

The comparator's figures come from the typical-corner block runs of ``make model-params`` (bench model_inl at typ, comparator from its schematic), committed as ``imara/data/typ.toml`` with commit 12f8a67. It trips at 0.6039 V rising and 0.5960 V falling in the low range (7.9 mV of hysteresis), and at 0.6027 V and 0.5973 V in the high range (5.4 mV). Its delay, the worse of a rising and a falling step of 10 mV overdrive, is 0.78 us in the low range and 0.24 us in the high range. The block runs of the slow and fast corners are not committed.

Gated counter
-------------

``rtl/gated_counter.sv`` turns the pulse train into a code. It counts the clocks in which ``dis`` was high over a gate of 2^k clocks, presents that count as ``code`` with ``valid`` high for one clock, and starts the next gate at once, so no clock is lost between gates. Every register runs on the falling edge of clk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the converter's clock
   * - rst_q_n
     - in
     - the converter's re-timed reset; low clears the counter
   * - dis, rng
     - in
     - the converter's discharge and range outputs
   * - k[4:0]
     - in
     - gate of 2^k clocks, 8 to 16; a smaller value counts as 8 and a larger one as 16
   * - code[16:0]
     - out
     - clocks with ``dis`` high in the last gate, 0 to 2^k
   * - code_rng
     - out
     - the range in which ``code`` was counted
   * - valid
     - out
     - high for one clock when a new code stands
   * - overload
     - out
     - set with a code whose every clock discharged, where I_S exceeds I_B (low range, see Ranges)

You read a code as I_S = code I_B / 2^k, one count being I_B / 2^k of current (156 pA in the low range at k = 8, 0.61 pA at k = 16). The first gate after a reset is withheld, because the loop's charge left outside it by the reset would read into it. A change of ``rng`` restarts the gate, and that gate is withheld too, so no code mixes ranges. With k = 8 you therefore get the first valid code 512 clocks after the release of reset or after a range change. k is taken at the first clock of each gate without a synchroniser, so you must change it only while ``rst_q_n`` is low.

The counter's own testbench (bench counter, Icarus, eight case files written by ``tests/counter_cases.py`` from the model's pulse sequences) found no failure, and the reset test found no unknown output in 6,996 checks. Through the kit's stock OpenROAD flow (``make flow``, slow and fast Liberty corners, 5 % derate, extracted RC of the routed block) the counter holds 472 cells, 61 of them flip-flops, with 7,298 um² of cells in a die of 140.3 by 140.3 um. It routes with no violation. The worst setup slack is 984.95 ns at slow and 986.21 ns at fast, and the worst hold slack 0.374 ns at slow and 0.095 ns at fast. These figures come from ``signoff sim signoff/imara_pulse.toml counter`` and ``signoff sim signoff/imara_pulse.toml flow`` in the work tree before the commit that added them. The kit has no falling-edge flip-flop, so the flow builds each register from a rising-edge ``sg13g2_dfrbpq_1`` and a clock inverter.

In the whole-circuit runs the counter joins ngspice through d_cosim. ``make typ`` prints its last valid code beside the pulse count, and ``doc/counter_runs.rst`` records the runs of a reset release near a clock edge and of a range switch in the middle of a gate.

Behavioural model
-----------------

``imara/model.py`` steps the charge on ``integ`` clock by clock. In each period the net current into ``integ`` (the input mirror's copy of I_S with the node's leakage) charges it, and a discharge period removes one packet. The comparator is a pair of trip levels with a delay, and the flip-flop takes its decision at each rising edge. Every parameter comes from block runs of the drawn core's extraction, the bias distributor and the comparator at one corner (``imara/blocks.py``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - net current into ``integ`` against I_S and ``integ`` voltage
     - DC sweeps of ``integ`` from 0.35 to 0.75 V at 12 currents a range, both ends of each range included, interpolated in both (never one ratio); below the least current it is extrapolated to the leakage at zero input
   * - packet charge after an idle clock and after a packet, against ``integ`` voltage
     - transients with ``integ`` held at 0.40 to 0.70 V, steered by the edges of a bench source through 1 kOhm
   * - comparator trip levels and delay
     - slow ramps across V_REF for the trip levels, 10 mV steps for the delay, in each range
   * - noise current densities of the input mirror and of one I_B branch
     - two .noise runs with ``integ`` held at V_REF, 1 Hz to 1 MHz
   
``make model-params`` runs these blocks at the typical corner and writes ``imara/data/typ.toml`` and its spectra. The command line reads that file unless you give another corner's file with ``--params``:

.. code-block:: text

   $ python -m imara.model --range high --is 37n --gate 20m
   model of imara-pulse, corner typ (tt, 1.2 V, 27 C), parameters imara/data/typ.toml
   high range: f_CLK 500 kHz, I_B 400 nA, I_S 37 nA, gate 20 ms (10000 clocks)
   count 926, ideal f_CLK T I_S / I_B = 925.00, error +0.108 %
   noise of the reading: analog 1.255 pA rms (estimate from .noise), quantisation 16.330 pA rms, resolution 16.378 pA rms (0.0443 % of I_S)
   model time 0.12 s

The count is that of the second gate after reset, because the counter withholds the first. The noise of a reading has two parts. The analog part is the noise current density of the input mirror plus d = I_S / I_B times that of one I_B branch, both from .noise at DC bias, weighted by the gate's averaging response sinc^2(pi f T) and integrated over the spectra's band. It is an estimate from .noise, because ngspice has no periodic noise analysis. The quantisation part is I_B / (f_CLK T) / sqrt(6), a count over a gate lying within one count of its charge with the residues at both ends uniform. Over any gate of 2^8 to 2^16 clocks quantisation dominates (see the resolution plot).

The model's INL is the largest distance of the code from the line through the range's end points over 20 currents, with gates of 2^14 clocks. Against the whole circuit the model predicts f_out by the record definition at 10, 17 and 25 % of I_B in each range. At all three corners it agrees within one clock of the 400-clock record (0.25 % or less), the record's own quantisation, because it steps the same charges through the same decisions; at typ every one of the six records reads exactly as the whole circuit's.

Plots
-----

.. image:: plots/loop_2n.png

``integ``, ``dis`` and ``pulse`` at 2 nA in the low range, typical corner (bench typ, extracted core, sign-off run at commit 8e7b925). Each packet moves ``integ`` by 0.19 V, and ``pulse`` rises in the second half of each discharge clock.

.. image:: plots/startup.png

Start-up from a 10 us supply ramp with every node and the cell at 0 V, low range, 10 nA, typical corner (bench startup, extracted core, sign-off run at commit 8e7b925). The cell's 1 nF double layer charges through the input mirror first, so ``integ`` sits at the top rail and every clock discharges until the cell has settled.

.. image:: plots/transfer_inl.png

Code against I_S over each range with gates of 2^14 clocks, and its distance from the line through the end points (model with the committed typical-corner parameters, ``make model-plots``). What remains is mostly the count's quantisation of one count in 4,096.

.. image:: plots/noise_spectrum.png

Noise current into ``integ`` at 10 nA in the low range, the I_B branch weighted by d = 0.25 (estimate from .noise of the extracted core and the bias distributor, typical corner, the committed model parameters). The hump near 3 kHz is the input loop's peaking. Taken as noise into ``integ``, the band from 1 Hz to 1 kHz holds 5.98 pA rms; the row noise_low refers the mirror's part to the Faradaic source instead, which the cell's double layer raises near 1 kHz, and reads 6.61 pA rms.

.. image:: plots/resolution.png

Resolution of one reading against gate time (model, typical corner): the total of analog noise and quantisation (solid), and the analog part alone (dotted). The count's quantisation dominates at every gate from 2^8 to 2^16 clocks.

.. image:: plots/core_layout.png

The drawn core, as ``layout/core.py`` draws it (``layout/plot.py`` makes the picture): the discharge units with the reference unit at their centroid and dummies at both ends (bottom left), the input mirror's two stacks in an interleaved pair of rows (top left), and the MIM capacitors of the integration node and the input loop (right).

Application notes
-----------------

- You must hold rst_n low while clk is stopped. Charge that the sensor delivers while you hold the loop in reset is not counted.
- range_hi is taken at the next rising clock edge, so a packet in flight is never cut. The nine high-range units switch on at that edge, and pair B first steers them into ``integ`` one clock later, so their push on the bias lines has settled by the first high-range packet. When you switch to the high range, keep the clock at 50 kHz for one period after the edge that takes range_hi, then change it to 500 kHz. The first high-range packet is then within 0.6 % of 0.8 pC. If you change the clock at once, the range enable is ahead of pair B by only one high-range clock and the first packet carries up to 3.3 % more charge. Both figures come from the bench range_change with the extracted core, in the sign-off run at commit 8e7b925. The first gate of a count after a range change or a reset mixes states. The gated counter withholds it, and a counter of your own must discard it.
- The input loop is compensated for a potentiostat of 100 kHz bandwidth or more that follows ``we`` through 100 kOhm, and for ``we`` driven by a current source alone (row stability_input). A potentiostat that holds a reference tap at a fixed level below ``we`` is a harder load: below its bandwidth the cell then loads ``we`` like a negative conductance of w² Cdl / (2 pi gbw). ``make stability-cells`` measures the input loop with such a cell over Cdl of 0.1 nF to 1 uF, Rsol of 100 Ohm and 10 kOhm and potentiostats of 10 kHz and 1 MHz, at 0.5, 10 and 100 nA (``doc/stability_cells.rst``, extracted core). At every corner two cells of the grid keep 45 degrees at every current, both with the 1 MHz potentiostat: a 0.1 nF electrode (57.5 degrees or more) and a 1 uF electrode behind 10 kOhm (73.1 degrees or more). The least margin over the grid is 1.0 degree (1 uF, 100 Ohm, 10 kHz, 10 nA). No other cell is supported yet with such a potentiostat.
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

  These come from the bench we_level with the extracted core, ``integ`` at 0.35 and 0.75 V, in the sign-off run at commit 8e7b925. The project's row we_level_min holds ``we`` at 0.10 V or more.
- The iref pin sits at 0.654 V at typ, 0.767 V at slow and 0.527 V at fast, in the low range with the discharge mirror idle (the operating points of ``make stability-cells``, extracted core). Your bias generator must supply 40 nA at these levels with an output resistance of 100 GOhm or more, the value the benches use.

Open points
-----------

The rows that are not met yet, and the parts not built yet, are listed in ``signoff/pending`` with their reasons.
