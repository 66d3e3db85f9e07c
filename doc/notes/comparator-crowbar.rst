Comparator: crowbar current in the second inverter
==================================================

Symptom
  Each output edge drew 1.26 pC from the supply at the fast corner, with a 37 uA peak.

Cause
  The second inverter had 0.13 um devices, driven by the slow output of the first inverter, so both devices conducted through much of the edge.

Fix
  Narrow devices of L = 0.5 um in the second inverter cut the charge to 0.77 pC and the peak to 10 uA.
