Bias distributor: gate current taken from the reference
=======================================================

Symptom
  One cascoded unit read 0.1 % below the cascoded reference diode at the typical corner, with a single copy on vbn.

Cause
  Every unit stack on vbn tunnels gate current, about 20 pA at typ and 60 pA at fast. With the reference diode's gate tied to iref, the gate current of all fifteen stacks on vbn comes out of the 40 nA reference, a loss of 0.7 % at typ and 2.3 % at fast.

Fix
  vbn is driven by an NMOS follower whose gate is the iref node, with a narrow five-device sink stack. The follower supplies the gate current, so the reference diode carries all of I_REF.
