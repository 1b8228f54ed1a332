Buffer pair without headroom
============================

The first buffer drove a standard PMOS pair straight from level-shifting NMOS
followers with bodies at VSS. Run ``buf1`` gave a Gm of 0.45 mA/V instead of
1 mA/V and only 144 µA per pin. The operating point check ``opb`` that
followed, with a wider pair, left the tail current source only 0.2 V.

Cause
-----

The standard PMOS needs about 1.1 V of source-gate voltage at 200 µA, including
body effect. With inputs up to 1.05 V and a 1.71 V supply, a PMOS pair cannot
take its gates from the inputs directly, and even after the followers the tail
source ran in triode.

Fix
---

The pair is now pfet_01v8_lvt, each device in its own n-well tied to its
source, which needs about 0.45 V. Low-Vt NMOS followers shift the inputs down by
about 0.4 V. The tail now has at least 0.38 V across it at ss, 0 C, 1.71 V and
1.05 V of input common mode.
