Drawn core: range switch taken for a cascode
============================================

Symptom
  After the range switch was added between the third and fourth stack devices of units 2 to 10, ``signoff extract`` reported ``Xdischarge/Xrange`` as W = 2 um in the schematic and W = 18 um in the layout.

Cause
  The layout script looked for a unit's cascode as any single device on the end node of its stack. For the upper part of a high-range stack that end node can be ``mid_up``, where the range switch sits, so the switch was drawn once in each of the nine rows.

Fix
  A stack reaches its cascode only through a node that exactly two chains touch (the stack top, such as ``u2_x``). The parts of one unit are grouped by instance name, because the shared switch joins every high-range stack electrically.
