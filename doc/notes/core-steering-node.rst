Drawn core: capacitance of the steering common node
===================================================

Symptom
  In the first floorplan, each cascode sat at the end of its own unit row. The extracted wiring on ``com_b`` was 37 fF, and 16 fF on ``com_a``, against 20 fF for the whole node.

Cause
  The ``com_b`` spine ran along the full height of the array, beside the spines of ``com_a`` and ``mid_low``, and its track in every row ran next to the ``vcn`` track. Lateral coupling on those long parallel runs made up most of the figure.

Fix
  Every cascode is placed in one row with the steering pairs, so each steered node is one short Metal3 track with no spine. The cascodes of pair B share their drain columns in pairs. The layout script puts the steered nodes on the tracks nearest the devices, which keeps their Metal2 risers short, and leaves an empty track beside each of them and beside ``integ``. The extracted wiring is now 4.7 fF on ``com_b`` and 0.9 fF on ``com_a``. An AC run of the extracted core at typ, with both switches of each pair off, reads 13.4 fF on ``com_b`` and 3.3 fF on ``com_a`` in total, junctions and overlaps included. The unit rows reach their cascodes through one spine each, on the stack top, which does not move during a packet.
