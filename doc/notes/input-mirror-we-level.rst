Input mirror: level of the working electrode
============================================

Symptom
  ``we`` sat at 0.120 V at slow, 100 nA (``benches/we_level.sp`` on the first mirror, schematic), so a potentiostat that holds the cell at 0.6 V must drive its counter side to -0.48 V.

Cause
  ``we`` is the mirror gate less the follower's V_SG, and the gate is vdd less the mirror's V_SG: ``we`` = vdd - V_SG(mirror) - V_SG(follower). Both terms are largest at slow, cold and 100 nA. The follower's shift cannot simply be made small. At fast, 0.5 nA the input cascode already has only 2 U_T of drain voltage, and a wider follower, which shifts less, tunnels more of I_S away and leaks more into ``integ`` at I_S = 0 (the table in "Input mirror: ratio and off leakage at the fast corner").

Fix
  The follower's well is tied to ``we``. Its V_SB then forward-biases as its V_SG grows, which lowers its threshold where the shift matters most, and at I_S = 0 it reverse-biases and cuts the off current. With the sizes that meet the ratio and leakage figures, ``we`` now spans:

  .. list-table::
     :header-rows: 1

     * - corner
       - lowest ``we`` (100 nA)
       - highest ``we`` (0.5 nA)
       - counter side at 0.6 V
     * - typ
       - 0.380 V
       - 0.781 V
       - -0.22 to 0.18 V
     * - slow
       - 0.142 V
       - 0.516 V
       - -0.46 to -0.08 V
     * - fast
       - 0.648 V
       - 1.092 V
       - 0.05 to 0.49 V

  This is 22 mV higher than before at slow, and 74 mV higher than the same follower with its well on its source. A single-supply potentiostat on 0 V to vdd can hold the cell at 0.6 V only where ``we`` is 0.6 V above its lowest output: at fast over the whole range, at typ below about 10 nA, and at slow at no current. Over every corner it needs its counter side to reach -0.46 V, so about -0.6 V of negative rail with its headroom. A ``we`` near vdd - 0.3 V at every corner needs a different input stage, one that regulates the input cascode's drain voltage instead of following the mirror gate. The project's own row ``we_level_min`` holds the lowest ``we`` at 0.10 V or more.
