Bias distributor: limit cycle in the follower loop
==================================================

Symptom
  With the vbn follower in place, vbn swung between 0.348 and 0.365 V with a period of 80 us and the unit current moved by 10 %.

Cause
  The loop from the iref node through the follower, vbn and the reference stack back to iref has two poles close together: the iref node at nanoamperes, and vbn, which carries the gates of every unit stack.

Fix
  A 0.6 pF cap_cmim bridges the iref node and vbn. Start-up now settles with about 7 % overshoot of I_B. Any block that adds much gate area to vbn needs the loop checked again.
