Shaper zero and the VR node
===========================

The tail zero of the built shaper does not follow Rtc. With Rtc halved, bench
``loops`` fits τtc = 215.6 ns at tt against 211.1 ns with the design as drawn
(core extracted, ``signoff sim signoff/divtail.toml loops --corner tt`` on a
patched copy). The shaper alone, its schematic driven at N4 by a voltage
source at 0.95 V, gives the same picture at tt (``tclsh
scripts/shaper_zero.tcl``, which runs ``benches/blocks/shaper_zero.sp`` on
the schematic netlist and on a copy with Rtc halved):

.. list-table::
   :header-rows: 1

   * - VR node
     - Rtc as drawn
     - Rtc halved
   * - as drawn (CVR, RTRIM and MNZ)
     - 205.7 ns
     - 210.3 ns
   * - held by 1 F to VSS (bench only)
     - 144.7 ns
     - 112.9 ns

Cause
-----

Rtc returns X's current to VR, and VR is also the gate of MN4A, the reference
side of the gm4 pair. VR is held by CVR (about 2 pF) and by RTRIM and the
MNZ diode, which is not an AC ground near the zero's frequency of about
750 kHz. Part of X's signal therefore reaches VR through Rtc, and the gm4
pair sees N4 − VR. With VR held, the zero sits at C3·(R3 ∥ Rtc) and halves
its distance to 200 ns when Rtc halves, as the shaper's equations say. With
VR as drawn, the VR node's own time constant sets much of the zero.

Fix
---

None in this release. The rows that the zero serves are met at every corner
(tail residue at most 4.77 % and undershoot at most 5.86 %, core extracted),
and the model takes τtc as fitted on the channel, not from the equations. The
README and the datasheet give the equations of the network with VR as an AC
ground and name this difference. A VR node that is an AC ground at 750 kHz
(a larger CVR, or a lower-impedance VR bias) would put the zero back on
C3·(R3 ∥ Rtc), and Rtc would then have to be set again, since the zero would
move from about 206 ns to about 145 ns. That change needs a new layout of the
shaper and was not made.
