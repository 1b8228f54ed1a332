Follower output balance
=======================

In the channel the follower pushed about 54 nA of net DC current into N4.
With VTCD at VSS only the 3.6 µS of the shaper's R3 absorbs it, so N4 moved
18 mV between the two VTCD states at tt. RSRC is now 76.6 µm instead of
75.63 µm, which trims the source 1% down. The move in the sign-off run is 2.0 mV at tt and 10.4 mV
at ss_cold, where the imbalance is no longer systematic.

The trim was removed later, when the sink's reference was given the drain
voltage of the sink itself (follower-sink-reference.rst).
