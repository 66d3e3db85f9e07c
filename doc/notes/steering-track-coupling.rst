Drawn core: steering lines beside the cascode sources
=====================================================

Symptom
  With the extracted core in the mismatch bench, the nominal low-range packet read +0.99 % (0.807 pC) and the high-range packet +0.29 %, where the schematic read within 0.1 %. The DC current of unit 1 against its reference was within 0.02 %, so the error was in the switching, not in the mirror.

Cause
  In the steering row the Metal3 track of ``steer_a_b`` ran beside the track of unit 1's cascode source (7.5 fF of coupling), and ``steer_a`` beside that of unit 2 (6.5 fF). When pair A turns on, the falling ``steer_a_b`` pulls the cascode source down and the charge to restore it (about 9 fC) comes through the cascode from ``integ``. When the pair turns off, the opposite push is taken from ``vdump``. Each packet therefore carried about 1.1 % more charge in the low range.

Fix
  ``layout/core.py`` now orders the tracks of a row as follows: the guarded nodes first, then the inner nets, then the driven ports, an empty track, and the steering gates last. The largest coupling from a steering gate to a cascode source is now 0.04 fF, and to a steered node 0.17 fF. The nominal low-range packet reads +0.03 % and the first high-range packet -0.47 % at typ (``signoff sim signoff/imara_pulse.toml range_change``, extracted core).
