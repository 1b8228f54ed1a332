Gain stage tails ran out of headroom
====================================

The first gain stage used regular-threshold tails (W = 40 um, L = 1 um) below lvt inputs.
The tt run of ``benches/blocks/gain.sp`` gave a gain of 3.97 and 1.9 % straight-line error, because the input sources sat at 0.23 V and the tails were near the linear region.
The tails are now lvt devices with L = 2 um, and more of the load current comes from the common-mode injection, so that the load resistors can be larger at the same output common mode.
