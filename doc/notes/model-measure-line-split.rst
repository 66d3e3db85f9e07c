Model parameters: a measure line split by ngspice's notes
=========================================================

Symptom
  The model's bench stopped at the typical corner with a missing measure (``net_low_4n_600``), although the log showed the sweep complete.

Cause
  ngspice writes its notes ("Starting dynamic gmin stepping") to stderr and measures to stdout. With both streams in one file, a note of the next sweep's operating point landed inside the measure's line, so the line no longer read as ``name = number``.

Fix
  The block runs write stdout and stderr to separate files (``NAME.log`` and ``NAME.err``). Errors are looked for in both, and figures are read from stdout alone. A missing figure is an error that names its deck and measure.
