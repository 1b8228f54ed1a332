Integrator systematic offset
============================

Runs ``int3`` and ``int4`` showed a systematic input offset of about 2 mV at
the typical corner, with every mismatch sample shifted the same way.

Cause
-----

The input device on the output side had its drain at VCOMP (0.95 V), while the
one on the diode side had its drain at D1 (0.55 V). In weak inversion these
devices show a drain conductance of about 1.9 nS even at L = 16 µm, so the
0.4 V difference unbalanced the branch currents by about 0.15 nA. A longer
input device did not help.

Fix
---

The follower that lifts D1 to about 1.04 V (see the input range note) also
balances the two drains. The systematic offset fell to -0.42 mV at the typical
corner and stays within ±0.75 mV over the corners.
