ENC at ss_hot
=============

The first sign-off run gave 913 e rms at 5 pF at ss_hot, over the 900 e row,
and 830 e at tt.

Cause
-----

The noise bench's split by block had read only the resistors' totals, so the
first diagnosis missed every transistor. Summed over every device, the noise
summary at ss_hot gives the follower 82 % of the noise power: the sink
resistor 22 %, the source resistor 21 %, the amplifier's input device MIN
16 % and the common-gate device MCG 9 %. The shaper's R3 adds 6 %. The
degenerated sink and source had only 0.47 V and 0.43 V of drop at 1.71 V.

Fix
---

The source lost its cascode and gained drop, and MIN runs at 900 uA
(follower-source-headroom.rst). The sink gained 8 % of drop. The schematic
sign-off run then gives 863 e rms at ss_hot and 738 e at ss_cold. The aim of
800 e at ss_hot is not reached: the sink and source resistors still give
about 400 e each, and the follower's bias is held near 5 uA
(follower-input-bias-20ua.rst).
