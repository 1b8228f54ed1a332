Schematics of the drawn core
============================

The two cells of the drawn core, ``cells/divtail_follower.sch`` and
``cells/divtail_shaper.sch``, are drawn as schematics that you can read at a
review without the netlist. The signal runs from left to right, VDD is the rail
at the top and VSS the rail at the bottom, and current sources and mirrors are
stacked between the two rails. Every device keeps the reason for its size in a
short text beside it.

Follower
--------

IN enters at the left edge and runs to the source of the common-gate device
MCG near the middle of the sheet. The drain of MCG is OUT, which leaves at the
right edge. The source into OUT (RSRC, MSRC) hangs from VDD above MCG and the
sink (MSINK, RSINK) sits below IN, so that the sheet's main column reads VDD,
source, OUT, MCG, IN, sink, VSS. The source has no cascode, so each PMOS unit
sits directly between its resistor and its drain.

The sink's reference (MNRC, MNREF, RNREF) is drawn to the right of the sink.
MNRC stands above MNREF as MCG stands above MSINK, and its gate is wired to
GATE, so the sheet shows that MNREF's drain is held at the level of IN.

The regulating amplifier is drawn above IN, to the left of MCG. CCPL couples
IN up to G1, MIN and MINC drive GATE, and GATE returns to the gate of MCG.
The servo is drawn below IN: it compares IN with the filtered VREF_IN and
drives GATE through MTRIM. Both loops therefore close around MCG. The PMOS
reference (two diode-connected units on IB_FOL), its copy into NG and the
amplifier's bias are at the top left.

Shaper
------

N4 enters at the left edge. R3 rises from N4 to X, and the tail network hangs
from X: Rtc and MPTIE to VR above, C3 to VSS below. The gm4 transconductor
takes N4 at the gate of MN4B and drives X from the drains of MN4B and MP4B,
so the loop through R3 and gm4 is closed at N4. The tail switch MNSW and the
tail source MNT4 sit below the pair. The bias (MPN, MPR, MPB from IB_SH, the
NBIAS diode and the VR reference) are on the right.

Drawing conventions
-------------------

Each connection between devices is a wire. A crossing without a junction dot
is not a connection. Net labels are used only for the cell's ports and for
bias and control lines that cross the sheet:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Nets joined by label
   * - divtail_follower
     - PGF, IB_AMP, NG, VREF_IN, and VDD or VSS at device bodies
   * - divtail_shaper
     - VR, VTCD, IB_SH, and VDD or VSS at device bodies

Every internal net carries its name on a small wire label, so the netlist
keeps the same net names (SREFA, DNREF, GATE, X, VR and so on). A body
that is tied to its own source is drawn as a short wire from the body pin to
the source pin.

Checking a redraw
-----------------

A redraw must not change the circuit. To check one, save the netlists that
``make netlist`` writes before you edit, then compare them in canonical form
after the edit. ``scripts/sorted_netlist.tcl`` joins continuation lines, drops
comment lines (the xschem ``** sch_path`` line among them), normalises
whitespace and sorts the lines:

.. code-block:: sh

   make netlist
   mkdir -p build/before
   cp build/cells/divtail_follower.spice build/cells/divtail_shaper.spice build/before/
   # edit the schematics, then
   make netlist
   diff <(tclsh scripts/sorted_netlist.tcl build/before/divtail_follower.spice) \
        <(tclsh scripts/sorted_netlist.tcl build/cells/divtail_follower.spice)
   diff <(tclsh scripts/sorted_netlist.tcl build/before/divtail_shaper.spice) \
        <(tclsh scripts/sorted_netlist.tcl build/cells/divtail_shaper.spice)

When the circuit changes after a redraw, bring the drawing up to date and
compare its netlist in the same way with the netlist written from the
schematic that holds the changed circuit, in place of ``build/before``.

The present drawings were compared with the netlists written from the grid
schematics of the same circuit. Both commands printed nothing, so the sorted
netlists are identical. The ``.subckt`` lines and their port order are part
of the compared text.
