Integrator mirror loop
======================

In the start-up bench at tt the channel's output stayed 0.3 V away from zero
after 2.5 ms. VCOMP rose to about 0.87 V and then stopped, with the gain
stage still unbalanced. The integrator alone, with its inputs held at 1.09 V
and 0.70 V and its output left free, showed the same fault: D1 and G1 swung
between the rails instead of ramping VCOMP.

The cause is the loop formed by the diode side D1, the follower MS, the large
gate capacitance of the long PMOS mirror on G1 and the mirror's cascoded
drain back at D1. D1 is a high-impedance node with almost no capacitance, so
the loop had two close poles and a gain of several hundred, and it oscillated.

A 5 pF MIM capacitor (CD1) from D1 to VSS now sets the dominant pole of that
loop, well above the offset loop's 2 kHz crossover. VCOMP then ramps at
about 1 V/ms in the same test.
