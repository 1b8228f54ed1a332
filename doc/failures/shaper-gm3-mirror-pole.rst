gm3 transconductor lost half its gain above 5 MHz
=================================================

The first shaper used a degenerated NMOS pair with a degenerated PMOS mirror for gm3.
The tt run of ``benches/blocks/shaper.sp`` showed Re(Y4) falling from 3.0 uS to 1.9 uS above 5 MHz, because half of the signal current passed through the slow mirror node (600 kOhm degeneration times the mirror gate capacitance).
The same run gave 0.49 pA/sqrt(Hz) at N4 at 4 MHz, which is about twice the noise budget.
gm3 is now a high-resistance poly resistor (R3) from N4 to X and gm4 is scaled up to keep the same Y4 form, so gm3 is linear and only as noisy as a resistor.
