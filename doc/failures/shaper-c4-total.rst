Shaper C4 total
===============

The channel's delta gain at tt was 13.5 mV/fC, under the 15 mV/fC row. The
fit in bench ``loops`` put the total capacitance at N4 at 118 fF, because the
follower adds 37 to 48 fF at its output, not the 15 fF that the shaper was
sized for. The gain stage also gave 3.9 instead of 5. The C4 MIM is now 3.4 µm
square (about 26 fF), which puts the total near 80 fF, and the gain stage's
degeneration was retuned to a gain of 5. The delta gain is then 20.9 mV/fC at
tt and 15.7 mV/fC at ss_hot.
