Offset loop at a railed operating point
=======================================

With the integrator's inputs swapped, the loop bench stopped with no figure:
the operating point that ngspice found had the integrator's output at a
rail, where the return ratio at VCOMP is about 1e-7 and never crosses unity.
A bench that prints nothing is an error, not a failed row, so the planted
fault was not caught.

Fix
---

The loop bench now also simulates a second copy of the channel with the
offset loop open at DC and VCOMP swept from 0.8 V to 1.1 V. A loop whose
integrator output rises with VCOMP feeds back positively, and the bench then
prints -180 degrees for row offset_loop. A negative loop is measured at its
unity crossing as before.
