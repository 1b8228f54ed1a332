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

An lvt NMOS pair of 8/4 um with a PMOS mirror of 8/8 um then gave -4.1 to
-0.3 mV over the corners on the schematic, and -9.3 mV in one of 30 samples
at ff_cold with the core extracted. The pair's drains sat up to 0.55 V apart
(DSA near VDD less one PMOS VSG, VS as low as 1.04 V), and the pair carried
4 % more current on the VS side. Neither a longer pair nor a longer mirror
helped. Cascodes (MSCA with its gate on VS over MSA, the diode MSCB over MSB)
then held both drains one VGS under VS, for -1.4 to -0.1 mV over the corners
on the schematic, but they also gave the servo a state with no current
(doc/failures/follower-start-up.rst).

The present servo drives G1, so its drains are DSA and G1, both one PMOS VSG
under VDD and within about 0.15 V of each other at every corner. It needs no
cascode, and IN sits 1.5 to 2.2 mV under VREF_IN at the nominal corners with
the core extracted. The pair's area also loads IN: at 40 um2 of gate it cost 17 e at
ff_hot against 4 um2, so 32 um2 is the compromise.
