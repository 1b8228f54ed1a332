Integrator input pair leaving saturation
========================================

With the mirror gate taken straight from the input device's drain (node D1),
the integrator lost its Gm above 1.0 V of input common mode. The common-mode
check ``cm`` gave 82 nS at 0.9 V, 58 nS at 1.05 V and 43 nS at 1.1 V, and the
offset left the ±5 mV search window.

Cause
-----

The long PMOS mirror stack needs about 1.25 V of source-gate voltage, so D1
sat at 0.55 V. The pair sources follow the input at about 0.5 V below it, so at
1.05 V the input device on the diode side had only a few millivolts across it.

Fix
---

A low-Vt NMOS source follower (MS, biased by MSB) now drives the mirror gate G1
from D1. D1 sits one follower Vgs above G1, at about 1.04 V, and Gm stays within
81 to 83 nS from 0.75 V to 1.1 V of common mode. The follower current also
keeps the mirror pole fast.
