Rtc fault and the tail residue
==============================

The planted fault that halves Rtc, in the shaper's schematic and in its
layout script alike, is not caught by row tail_residue. With the shaper
extracted, the tail bench gives 1.58 % at tt, 1.47 % at ss_cold, 1.24 % at
ss_hot and 6.21 % at ff_cold with the fault in place, against the 15 % limit
(runs of ``signoff sim signoff/divtail.toml tail`` at each corner).

Cause
-----

R3 loads X, so the zero sits at C3·(R3∥Rtc), not at Rtc·C3. Halving Rtc moves
R3∥Rtc only from 207 kOhm to 162 kOhm, and the gm4 loop and the complex pole
pair move with it, so the slow part of the response 200 ns after the peak
stays small. The plan's estimate of 18 to 22 % was made for the network of the MICA
paper, in which no resistor loads X.

Status
------

The fault entry stays in signoff/divtail.toml and its miss is listed in
signoff/pending. No limit and no part of the design was changed to catch it.
