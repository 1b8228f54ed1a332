Gain stage output sign
======================

The first channel run at tt latched with VCOMP at 0.01 V and the gain
stage's outputs at 0.29 V and 1.76 V. The INP device's cascode drove OUTP, so
OUTP fell when INP rose, and the offset loop through the integrator was
positive. The cascode drains now drive the opposite outputs, so that
OUTP − OUTN = +5·(INP − INN), and the loop settles with an offset of a few
millivolts. Row ``offset_loop`` catches a positive loop as a negative margin.
