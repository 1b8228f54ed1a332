Follower gate level shift
=========================

G1 was first biased from the replica's gate PA through a nanoampere level
shifter, a PMOS source follower up from PA and a matched PMOS diode down to
G1, so that G1 would sit at PA with every device saturated. G1 missed PA by
-18 to +56 mV over the corners. The follower and the diode ran at very
different drain voltages, so their VSG differed by DIBL even at equal
currents, and the current source above them lost saturation at ff. Each
millivolt at G1 moves the input devices by about 13 µA, so the servo would
have had to absorb up to 0.7 mA.

G1 then rested at PA through a pseudo-resistor, two diode-connected PMOS in
series, each in a well of its own source. That left G1 with a time constant
of tens of milliseconds, and the follower did not start
(doc/failures/follower-start-up.rst). The servo now drives G1, and MLS takes a
fixed copy of the replica's current, so G1 sits wherever the input devices
carry what GATE's load takes, within 13 mV of PA at the five corners on the
schematic.
