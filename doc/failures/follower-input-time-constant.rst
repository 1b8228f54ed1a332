Follower input time constant
============================

The first AC run of the follower testbench gave a current gain that fell to
0.74 at 4 MHz. That response was taken as the current into the shaper load,
so it also held the pole of 250 kOhm with 91 fF plus the follower output
capacitance. A second follower copy with OUT held at 0.95 V was added to the
testbench, and it showed the intrinsic input time constant at 5.5 ns instead
of 3 ns.

Two causes remained. The common-gate device had L = 0.5 um, and its output
conductance against the 250 kOhm load raised the input resistance. The
amplifier gain was near 10 because the load resistor also carried most of the
600 uA. The common-gate device is now 40/1 um, RLOAD carries about 350 uA and
the servo-controlled MTRIM carries the rest, so the gain is about 14. The
typical run now gives Gms1 = 1.9 mS and 2.8 ns.

This note describes the first amplifier. Its MTRIM and RLOAD are gone. In the
present follower RL and the degenerated sink MLS share GATE's load, and the
common-gate device is 40/0.5 um again, because the shorter device gave 28 e
less at ff_hot on the schematic.
