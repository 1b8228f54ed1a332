ENC at ss_hot
=============

The sign-off run gives 913 e rms at 5 pF at ss_hot, over the 900 e row, and
830 e at tt. The noise bench's split by block puts 637 e in the follower,
292 e in the shaper and 102 e in the bias cell at ss_hot. The follower's share
comes mostly from its degenerated sink and source, whose noise is 4kT·I/V with
only 0.38 V on the source's resistor, because more drop leaves no saturation
margin at 1.71 V. No fix is in yet. The levers are a larger drop on the sink
and source where headroom allows, and the shaper's gm4 and Rtc noise, which
the shaper's notes put at about 0.6 pA/√Hz near 1 MHz. The row stays open in
signoff/pending.
