Follower servo offset
=====================

IN must stay within 10 mV of VREF_IN over 30 samples, so the servo's own
offset counts in full. Three servo amplifiers missed it before the present
one.

- A PMOS pair with three mirrors left -3.5 mV of systematic offset at ff_cold
  and spread from -7.6 to +7.9 mV over 12 samples, because its output mirror
  devices ran at drain voltages a volt apart from their diodes.
- A native NMOS pair (10/0.8 um) with a PMOS mirror gave -17 mV at ff_cold,
  because the short native devices have a large DIBL and their drains sat up
  to 0.5 V apart.
- A PMOS pair with an NMOS mirror has its output below about 0.75 V, so it
  could serve only a native sink at GATE, which cost noise
  (doc/failures/follower-sink-gain.rst).

The present servo uses an lvt NMOS pair of 8/4 um and a PMOS mirror of 8/8 um.
Its systematic offset is -4.1 to -0.3 mV over the corners, and row
``in_level`` holds it within 10 mV over the samples. The pair's area also
loads IN: at 40 um2 of gate it cost 17 e at ff_hot against 4 um2, so 32 um2 is
the compromise.
