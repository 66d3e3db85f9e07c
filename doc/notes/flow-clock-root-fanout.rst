Counter flow: clock root over the kit's fanout limit
====================================================

Symptom
  With ``CTS_BUF_DISTANCE = 100`` the routed gated counter's root clock buffer drove all 16 leaf buffers, and the flow's finish report showed one max-fanout violation against the kit Liberty's limit of 8.

Cause
  On a die of about 160 um, a buffer every 100 um left the upper levels of the clock tree unbuffered, so the tree builder hung every cluster on the root.

Fix
  ``CTS_BUF_DISTANCE = 50`` in ``flow/config.mk`` gives the root a level of buffers of its own, and the violation is gone. A hold uncertainty of 0.2 ns made the flow add 97 hold buffers; at 0.1 ns, which the SDC states with its reason, it adds 7.
