Follower local rail
===================

To make IN reject the supply, the input devices' sources were first put on a
local rail VL held by a native NMOS follower from VDD, whose gate carried the
servo's integrating capacitor to VSS. IN's response to VDD fell only to
-17 dB, and ENC rose to 961 e at tt and 1,248 e at ff_hot on the schematic.
The rail's 1/gm of about 55 ohm sat in series with the input devices' source,
so the amplifier's gain at 1 MHz fell to 6.4 at tt and the common-gate
device's noise, which falls with that gain, grew to 534 e. The rail's own
channel noise added in series.

A wider, longer rail follower with more current and a PMOS pair were also
tried. None met both the rejection row and the 900 e limit
(doc/records/supply-rejection-1.txt to -3.txt), so the input devices' sources
are on VDD again and row ``in_supply_rejection`` is out of reach.
