Buffer bias pin compliance
==========================

The check ``pins`` (ss, 0 C, 1.71 V) put the IB_BUF pin at 0.405 V, right at
the 0.4 V compliance of the bias block's cascoded sink.

Cause
-----

The bias diode MB was a standard PMOS, which needs about 1.3 V of source-gate
voltage at 10 µA in that corner.

Fix
---

MB, its tail copy MT and the follower bias copy MR are now pfet_01v8_lvt, and MT
was narrowed from 230 µm to 206 µm to keep about 243 µA per pin. The same
check now puts the pin at 0.84 V.
