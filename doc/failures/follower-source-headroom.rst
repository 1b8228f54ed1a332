Follower source headroom
========================

At ss_hot the sign-off run gave a linearity error of 2.18 % and a gain of
15.7 mV/fC, and the ENC was 913 e rms. The source into OUT was a degenerated
40/0.5 um PMOS unit with a 40/1 um cascode. At 1.71 V and N4 near 0.95 V the
stack had 0.76 V for 0.43 V of degeneration and two drain-source drops, and
the cascode kept only 36 mV above its saturation voltage. Positive charges
lift N4 by up to 63 mV, so the largest pulses pushed the cascode out of
saturation, and the resistor could take no more drop for its noise.

Cause
-----

The cascode was there for output resistance, but a degenerated source of
L = 2 um reaches enough resistance on its own, and the cascode's saturation
margin was worth more as degeneration.

Fix
---

The four PMOS units (MREFA, MREFB, MSRC, MCPY) are now 40/2 um with no
cascode, and their resistors are 15 % longer, which gives about 0.5 V of
degeneration at ss_hot. The regulating amplifier's input pair MIN and MINC is
720 um wide, which raises its current from 600 uA to 900 uA through the same
mirror. In the schematic sign-off run at the four corners the linearity error
is 0.48 to 0.85 %, the gain 16.4 to 24.5 mV/fC, and the ENC at ss_hot 863 e
rms.

Wider PMOS units (60/3 and 80/4 um) raise the output resistance at OUT but
add noise at their own source nodes, so 40/2 um was kept. The output
resistance that the follower's block bench measures at 1 kHz is 11.1 MOhm at
tt and 8.7 MOhm at ss, 70 C, 1.71 V, under the 10 MOhm that the plan asks.
The gain, peaking and tail rows, which that resistance would move, are met
at every corner.
