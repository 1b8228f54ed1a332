Follower servo noise
====================

With CVREF cut, the servo passed VREF_IN's noise into the band, and the bias
cell's share of ENC at ff_hot grew from 121 e to 171 e on the schematic. CVREF
is back, with three units behind RVREF.

The servo then added 63 e at ff_hot with a 10 nA tail. Doubling CS did not
lower it (66 e), and doubling the tail as well raised it to 99 e, so the noise
does not pass through CS but grows with the servo's current. The tail is now
5 nA (MSTP at L = 16 um), which gives 42 e, and the output still settles from
a supply ramp in the same time (1,039 us at ss_cold on the schematic).

That servo steered MLS. The present servo drives its current into G1
(doc/failures/follower-start-up.rst), where the noise of its pair and mirror
reaches the amplifier's input directly. In scratch runs at ff_hot on the
schematic, with RSR still drawn as one device, device
shares summed as power, the servo with its tail gives 110 e at 20 nA (ENC
829.9 e), 73 e at 10 nA (825.7 e) and 50 e at 5 nA. At 5 nA IN was still up
to 31 mV off its operating point 2 ms after a supply ramp, so the tail is
10 nA (MSTP at L = 8 um).
