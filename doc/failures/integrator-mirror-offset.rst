Integrator offset from three mirrors
====================================

The first integrator was a symmetric OTA: a degenerated NMOS pair, two PMOS
mirrors and one NMOS mirror, all long stacked devices at 20 nA per branch. Run
``int1`` gave an input offset of 1.86 mV rms over 10 mismatch samples.

Cause
-----

Each mirror error is referred to the input as the current error divided by Gm,
which is the ratio error times I/Gm (about 0.25 V here). Three mirror pairs
added about 0.9 mV each, and longer devices to cut them pushed the mirror poles
down towards the 2 kHz loop crossover.

Fix
---

The integrator was changed to a five-transistor form with a single cascoded PMOS
mirror and 17 nA branches. Run ``int5`` gave 0.98 mV rms over 10 samples,
with the mirror pole well above the crossover.
