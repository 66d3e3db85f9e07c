Drawn core: wire loads in the block schematics
==============================================

Symptom
  ``signoff run signoff/core.toml`` fails lvs with "the schematic holds ideal elements, which can't be drawn: Xmirror/Cw_we, Xmirror/Cw_out, Xdischarge/Cw_a ...", although ``signoff extract signoff/core.toml core`` reports a match.

Cause
  ``analog/input_mirror.spice`` and ``analog/discharge_mirror.spice`` still carry their estimated wire loads (``Cw_*``) as ideal capacitors. The core's schematic instances both blocks, and lvs refuses an ideal element in a schematic that is matched to a layout. Once the core is drawn, its wiring comes from the extraction, so the estimates are no longer needed in those blocks.

Fix
  Not applied yet. The ``Cw_*`` lines must leave the two block files, and the estimates that the whole-circuit schematic runs still need can stand beside the instances in ``analog/imara_pulse.spice``. In a scratch copy of the project with those lines removed, ``signoff run signoff/core.toml`` passed drc, lvs, pex and core_leakage (SIGNOFF PASS, the lock check aside).
