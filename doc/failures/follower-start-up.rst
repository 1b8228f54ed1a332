Follower start-up
=================

After a supply ramp from zero, the second-pass follower stayed off its
operating point for far longer than the 2 ms of row ``startup``. Bench
``startup``, core extracted, put IN 324 to 418 mV above VREF_IN 2 ms after the
ramp at the five corners, and a 10,000 e delta charge then gave 0.52 to
0.70 mV/fC and peaked at 53 to 105 ns. Every other bench starts from the DC
operating point, where the fault does not show, and the start-up bench judged
only the differential output, which the offset loop brings to zero while the
front end is still wrong.

The follower's DC bias had two states of its own:

- The servo's cascodes took their gate from VS, the servo's own output. VS
  starts at zero, so the cascodes, the pair and the mirror carried no current
  and VS rose only by leakage. MLS stayed off, the input devices pulled GATE
  to the supply, and MCG lifted IN.
- G1 rested at PA only through the pseudo-resistor, whose resistance near
  zero offset gave G1 a time constant of tens of milliseconds at tt and of
  seconds at ss_cold. The charge that power-up left on CCPL set IN, and MLS
  could not absorb the input devices' extra current at the G1 error that
  came with it.

The servo now holds IN at VRF through CCPL's own charge. Its pair and mirror
drive their output current into G1, so there is one DC loop and no element
that sets G1's level by a slow balance. MLS takes a fixed copy of the
replica's current through MPLSR, MLSR and RSR, filtered by RF and CS. The
pseudo-resistor and the servo's cascodes are gone. The servo's drains, DSA
and G1, both sit one PMOS VSG under VDD, so the pair needs no cascode to keep
its offset small.

Four steps on the way failed. Each was a scratch run on a variant of the
schematic netlist, outside the sign-off, and the variants are not committed.

- With the cascodes' gates on GATE, the operating point settled in a second
  state with GATE at 0 V and IN 0.58 V under VREF_IN (tt, schematic), because
  the cascodes then had no gate drive either.
- With the cascodes' gates on PCF, the pair's drains sat 73 mV over its tail
  at ss_cold, too little for saturation. Dropping the cascodes fixed both.
- A 20 nA tail settled IN within 1 mV 0.7 ms after the ramp but gave 829.9 e
  at ff_hot on the schematic. At 10 nA ENC is 825.7 e, and IN was still
  58 mV high 1 ms after the ramp at tt, because the amplifier stays railed
  until G1 has risen. MSU, an lvt NMOS from VDD to G1 with its gate on GATE,
  now lifts G1 while GATE is near the supply, and is off at the operating
  point, where GATE sits 0.1 to 0.4 V under G1. With it IN is within 5 mV
  1 ms after a 10 µs ramp at tt.
- RSR was first one 160 µm resistor in the schematic, while the layout draws
  it as 40 segments cut like RS. Each segment adds its own end resistance, so
  the extracted RSR came out 27 % higher and MLS carried about 15 % more
  current than the schematic said. The schematic now draws RSR as the same
  40 units (RSR[39:0]), which also makes the 40:1 ratio to MLS exact.

Bench ``startup`` takes the ramp time as ``tramp`` (10 µs in the sign-off).
``signoff sim signoff/divtail.toml startup --schematic --corner CORNER --at
tramp=1u,1m`` at the five corners gives the same gain and peaking as the
10 µs ramp, the output within 5 mV of zero after 0.76 to 1.79 ms, and IN
within 2.4 mV of its operating point just before the charge.
