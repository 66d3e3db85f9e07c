Input mirror: cascode size at the fast corner
=============================================

Symptom
  At the fast corner and 0.5 nA the output ratio read 1.03.

Cause
  A cascode of 20u/4u fed gate-to-drain tunnelling current into ``out``, which is large against 0.5 nA.

Fix
  Both cascodes were reduced to 2u/2u, each in its own well. The ratio at fast and 0.5 nA is now 1.009 to 1.014 across the window, and within 0.3 % from 2 nA up. The compensated mirror later took both cascodes down to 0.5u/0.5u, for the reason in the note on its loop damping.
