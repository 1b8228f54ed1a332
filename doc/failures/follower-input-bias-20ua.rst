Follower input bias of 20 uA
============================

The specification puts the input bias near 20 uA, while the follower runs at
5 uA. Three attempts at 20 uA were made on the present channel and each was
run through the noise bench at ss_hot (1.71 V, 70 C, R and C high) on the
schematic, 5 pF detector. The 5 uA channel gives 862 e rms in the same run.
The netlist changes and the figures that each run printed are kept in
doc/records/input-bias-20ua-1.txt to -3.txt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ENC at 5 pF
     - Largest parts
   * - The follower scaled to 20 uA: its resistors a quarter as long and its
       devices four times as wide, so the 0.49 V and 0.50 V drops stay as
       large as 1.71 V allows
     - 1,525 e rms (gain 10.4 mV/fC)
     - sink resistor 900 e, source resistor 841 e
   * - 20 uA with IN raised by 0.08 V and the sink's drop by 14 %, so that
       the sink and the source share the degeneration evenly
     - 1,496 e rms (gain 10.2 mV/fC)
     - sink resistor 855 e, source resistor 844 e
   * - 20 uA with the sink a plain poly resistor from IN to VSS, with all of
       IN's 0.69 V across it
     - 1,957 e rms (N4 at 0.86 V, gain 10.3 mV/fC)
     - source resistor 925 e, sink resistor 913 e

Cause
-----

A degenerated current source adds a noise current of about 4kT·I/V. At 20 uA
the sink and the source each need more than 2 V of drop to stay at the noise
of the 5 uA design, and the supply is 1.71 V at its lowest.

Decision
--------

The 900 e row of the specification binds, so the follower stays at 5 uA. Row
input_bias carries the three records as out_of_reach and stays printed as
unmet, with 4.96 uA as its figure.
