Buffer linearity
================

After the cascode was added, run ``buf4`` gave 0.67 % error over ±170 mV, above
the 0.5 % allowed, at 0.92 mA/V.

Cause
-----

The followers lost about 17 % of the signal to body effect, so the degeneration
resistor had to be small and the nonlinear 2/gm of the pair carried a large
share of the transconductance. At 0.75 V of input common mode the pair also had
only about 0.25 V across it at its peak current.

Fix
---

The followers now sit in an isolated p-well (deep n-well) with the body tied to
the source, which raises their gain to about 0.98 and cuts the input
capacitance from 0.25 pF to 0.12 pF. The degeneration was raised to 655 Ω per
side and the followers were widened to lower their Vgs, which gives the pair
more headroom. The error is now 0.44 % at tt and at most 0.45 % at ss.

The ff corner at 0 C still gives 0.63 % at 0.9 V and 0.71 % at 0.75 V of input
common mode (runs ``buff_ff_cold`` and ``bcm0.75_ff_cold``), because there the
low poly resistance raises Gm, and with it the peak signal current. Closing
this gap needs more pair current, which the 500 µA budget does not allow.
