Drawn core: wire loads in the block schematics
==============================================

Symptom
  ``signoff run signoff/core.toml`` fails lvs with "the schematic holds ideal elements, which can't be drawn: Xmirror/Cw_we, Xmirror/Cw_out, Xdischarge/Cw_a ...", although ``signoff extract signoff/core.toml core`` reports a match.

Cause
  ``analog/input_mirror.spice`` and ``analog/discharge_mirror.spice`` still carry their estimated wire loads (``Cw_*``) as ideal capacitors. The core's schematic instances both blocks, and lvs refuses an ideal element in a schematic that is matched to a layout. Once the core is drawn, its wiring comes from the extraction, so the estimates are no longer needed in those blocks.

Fix
  Runs by hand outside sign-off still simulate the schematic, so the estimates stay in the blocks. ``layout/core.py`` writes copies of the drawn blocks' netlists without the ``Cw_`` lines to ``build/layout/schematic/``, and ``signoff/core.toml`` matches the layout against those copies. ``signoff run signoff/core.toml`` then passed drc, lvs, pex and core_leakage.

  ``signoff/imara_pulse.toml`` lists the core with its layout and the same copies, so every bench of the converter that holds the core simulates its extraction, and the estimates no longer enter a sign-off run. The extraction put 278 fF on the mirror gate (estimated 50 fF), 510 fF on vbn (35 fF) and 117 to 158 fF on the midpoints of the high-range stacks (5 fF). The phase margins moved by 1 degree or less (bench stability, extracted core against the schematic runs of the earlier sign-off).
