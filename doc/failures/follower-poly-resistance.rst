Follower poly resistance
========================

The sink resistor was first sized from the resistance formula in the
``res_high_po_0p35`` symbol. In a typical operating point the 75.6 um
resistor measured 76.2 kOhm instead of 84 kOhm, so the sink drop was 0.38 V
rather than 0.42 V. The models give about 958 + 995 L Ohm (L in um) at tt.

RSINK and RNREF are now 83.5 um long (84 kOhm), and the VREF_IN resistor of
divtail_bias is 109.6 um (110 kOhm) from the same fit. RSRC kept the shorter
length, so the source drop is 0.38 V, because 0.42 V leaves no saturation
margin at ss, 1.71 V, 0 C.
