Follower degeneration bypass
============================

A noise breakdown at 10 MHz of the typical follower run showed the sink and
source devices adding noise of their own, although their degeneration should
suppress it by about ten. The gate-source capacitance of the large first
devices (W = 40 um, L = 2 um, about 0.45 pF) shunted the 84 kOhm degeneration
resistors above about 4 MHz.

The units are now smaller (NMOS 40/1 um, PMOS 40/0.5 um), which moves the
bypass corner to about 10 MHz while keeping weak inversion for the 0.13 V
headroom.

This note describes an older circuit. The PMOS source units are now 40/2 um
again, and the NMOS units are 40/1 um, so the 40/0.5 um PMOS named above is
gone. The source's degeneration is 0.45 V at 4 uA (RSRC, 235 um of 0.69 um
poly) in the present follower.
