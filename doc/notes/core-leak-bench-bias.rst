Drawn core: bias of the leakage bench
=====================================

Symptom
  With the bias distributor listed as a cell and used to drive ``vbn`` and ``vcn``, the core_leakage row read 36 pA but failed with "bias_distributor has no layout yet; met on the schematic".

Cause
  A row of a configuration of kind analog must be met on extracted netlists only. The bias distributor is not drawn, so a bench that instances it is a schematic result.

Fix
  ``benches/core_leak.sp`` biases the units with diode-connected kit NMOS stacks of the unit geometry, each fed with 40 nA, and ties the reference unit's drain to the supply. Unit 1 then carries 38.5 nA at fast, and the row is judged on the extracted core alone.
