Schematics
==========

The six leaf cells in ``cells/`` are drawn as schematics that you can read at
a review without the netlist. The signal runs from left to right, VDD is the
rail at the top and VSS the rail at the bottom, and current sources and
mirrors are stacked between the two rails. Every device keeps the reason for
its size in a short text beside it.

Follower
--------

IN enters at the left edge and runs across the middle of the sheet to the
source of the common-gate device MCG. The drain of MCG is OUT, which leaves at
the right edge. The source into OUT (RSRC, MSRC) hangs from VDD above MCG and
the sink (MSINK, RSINK) sits below IN, so that the sheet's main column reads
VDD, source, OUT, MCG, IN, sink, VSS. The sink's reference (MNRC, MNREF,
RNREF) is drawn to the right of the sink. MNRC stands above MNREF as MCG
stands above MSINK, and its gate is wired to GATE, so the sheet shows that
MNREF's drain is held at the level of IN.

The regulating amplifier is drawn above IN, to the left of MCG. CCPL couples
IN up to G1, the input devices MINA and MINB hang from VDD, and their
cascodes MINCA and MINCB drive GATE, which returns to the gate of MCG. The
load RL and the degenerated sink MLS with RS hang from GATE down to VSS.

The replica MAMPREF, the cascode-gate drop RAMPCAS and the cascode-gate filter
(RCASF, CCASF) are at the top, between the source side and the amplifier.
The start-up device MSU stands left of G1, with its drain on the VDD rail and
its gate labelled GATE. The PMOS reference (two diode-connected units on
IB_FOL), its gate filter and the copy into NG are at the top left.

The DC servo is drawn below IN on the left. VREF_IN enters through RVREF and
CVREF as VRF, MSA and MSB compare IN with VRF over the tail MST, and the
mirror MSC and MSD returns the result. The joined drains of MSB and MSD run
right and up across IN to G1 above CCPL, so the sheet shows that the servo
sets G1. MLS's bias is drawn between the servo and MLS: MPLSR (gate on PA)
feeds the diode MLSR with RSR to VSS, and RF carries its level as VS to CS
and the gate of MLS.

Shaper
------

N4 enters at the left edge. R3 rises from N4 to X, and the tail network hangs
from X: Rtc and MPTIE to VR above, C3 to VSS below. The gm4 transconductor
takes N4 at the gate of MN4B and drives X from the drains of MN4B and MP4B,
so the loop through R3 and gm4 is closed at N4. The tail switch MNSW and the
tail source MNT4 sit below the pair. The bias (MPN, MPR, MPB from IB_SH, the
NBIAS diode and the VR reference) are on the right.

Bias
----

IREF enters at the left edge and flows down through RCAS into the reference,
two cascoded units (MREFCA over MREFA, MREFCB over MREFB) that end in RREFA
and RREFB on the VSS rail. The lower end of RCAS is NG, which is wired to both
reference drains. Two gate lines then run across the sheet between the
cascodes and the mirror units: IREF just below the cascode gates, and NG just
above the mirror gates. The drain wires between the cascodes and the
mirror units cross these lines without a junction.

Each output is a column of the same shape as the reference, with the cascode
at the top, the mirror unit below it and the degeneration resistor on VSS. A
pair of units is drawn as two columns side by side. The outputs follow from
left to right as IB_FOL, IB_AMP, IB_SH, IB_GAIN, IB_INT and IB_BUF, and each
drain rises to its pin at the right edge in a step below the one before, so no
output wire crosses another.

The PV column (MPVC, MPV, RPV) stands next to the reference. Its drain rises
to the PMOS diode MPVD under the VDD rail, and MVREF copies that current into
VREF_IN, which runs along the top to the right edge. RVREF hangs from VREF_IN
down to the resistor row at the bottom of the sheet.

Only VSS is joined by label, at the NMOS bodies and at the body of RCAS. NG,
IREF, both rails and the resistor bodies are wires.

Gain stage
----------

INP and INN enter at the left edge and run to the gates of MNIP and MNIN,
which sit in two columns in the middle of the sheet. Each column reads, from
VSS up, the tail source (MNTP, MNTN), the input device, the cascode (MNCP,
MNCN) and the load resistor (RLN, RLP) to VDD. RDEG joins SP and SN between
the columns. The INP column drives OUTN and the INN column drives OUTP, so INN
crosses the INP column once and OUTN crosses the INN column once. Both outputs
leave at the right edge, OUTP above OUTN.

The bias is on the left. The diode MPB takes IB_GAIN at the top left and is
mirrored into MPS and MPN. MPS feeds RCS and the diode MNCM, which give VC and
VCM, and MPN feeds the diode MNB, which gives NBIAS. VC runs right to the
cascode gates and NBIAS runs along the bottom to the tail gates, so both cross
the INP column. INP and INN cross the MPS and MPN columns.

Right of the pair, the load capacitors CLN and CLP hang from the outputs to
VSS, and RCMN and RCMP form CM below the outputs. The common-mode amplifier is
on the right. MNC1 compares CM with VCM at MNC2 over RC1, RC2 and the tail
MNCT, and the diode MPC with RPC at the top right returns the result on PC to
MPIN and MPIP. Each of these hangs from VDD through its resistor (RPIN, RPIP)
to the left of its load resistor. On their way to the pins, OUTP and OUTN
cross the drain line of MNC1 and the PC line, and the drops from OUTP to CLP
and RCMP cross OUTN.

Nets joined by label: PC, VCM, NBIAS (at MNCT only), and VDD or VSS at device
bodies.

Integrator
----------

INP enters at the left edge and runs to the gate of M1. The INN pin is at the
left edge too, but it is joined by label to the gate of M2, because a wire to
M2 would have to cross the degeneration chain or the tail. M1 and M2 stand at
the foot of two columns that read VDD, twelve mirror units (MA11 to MA112 and
MA21 to MA212), X1 or X2, the cascode (MK1, MK2) and the input device. The
drain of M2 is VCOMP, which passes the four integrating capacitors (C1 to C4)
and leaves at the right edge.

The two degeneration chains run along the bottom of the sheet between the
sources. R11 to R110 lead from S1 to TAIL and R21 to R210 lead from S2 to
TAIL, and the tail source MT hangs below TAIL. The mirror gates of the two
columns face each other and are joined by G1 below the stacks. Between the
columns, the follower MS hangs from VDD with D1 at its gate and G1 at its
source, MSB sinks its current from G1, and CD1 sits on D1. The bodies of the
chain resistors and of M1 and M2, the source of MSB and the lower plate of CD1
share one VSS line just above the chain, which goes down to the rail between
R12 and R13.

The bias is at the left. MB takes IB_INT, MF copies about a tenth of it into
the NB diode MNB, and the cascode gate stack (MPC1 to MPC10) with its sink MTC
sets VCP, which is wired to the gate of MK1. The bodies in each stack are
wired to VDD by a line beside the stack.

NB (at MT and MSB), VCP (at MK2) and INN are joined by label, as are VDD at the
body of MK1 and VSS at the body of MS. Four wires cross without a junction:
INP crosses the NB and VCP lines at the left, D1 crosses G1 on its way up to
MS, and the VSS line crosses the chain between R12 and R13.

Buffer
------

INP and INN enter at the left edge and drive the followers MFP and MFN. Each
follower has its p-well on its source and its sink (MSP, MSN) below it. Their
sources GP and GN run right to the gates of the PMOS pair MP1 and MN1, so GP
crosses the MFN column and GN crosses the MP1 column. The tail MT hangs from
VDD above the pair and feeds TAIL, from which RP1 with RP2 and RN1 with RN2
drop to SP and SN. Below each pair device is its cascode (MCP, MCN), and every
body in the pair and the followers is drawn tied to its own source. IOUTP
leaves the drain of MCN and IOUTN leaves the drain of MCP on a lower line, so
the two outputs reach the right edge without crossing.

The bias is on the left. The diode MB takes IB_BUF and is mirrored into MR,
MRC and, through the IB_BUF label, MT. MR feeds the diode MNB, which gives NB,
and NB runs along the bottom to the follower sinks. MRC feeds RCG, which gives
CG, and CG runs right to the cascode gates. INP and INN cross the MR and MRC
columns, and the NB and CG lines cross the follower columns.

Nets joined by label: IB_BUF (at the gate of MT), and VSS at resistor bodies.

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
     - PGF, IB_AMP, NG, PA, VRF, VS, and VDD or VSS at device bodies
   * - divtail_shaper
     - VR, VTCD, IB_SH, and VDD or VSS at device bodies
   * - divtail_bias
     - VSS at device bodies
   * - divtail_gain
     - PC, VCM, NBIAS, and VDD or VSS at device bodies
   * - divtail_integrator
     - NB, VCP, INN, and VDD or VSS at device bodies
   * - divtail_buffer
     - IB_BUF, and VSS at resistor bodies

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
   cp build/cells/*.spice build/before/
   # edit the schematics, then
   make netlist
   diff <(tclsh scripts/sorted_netlist.tcl build/before/divtail_follower.spice) \
        <(tclsh scripts/sorted_netlist.tcl build/cells/divtail_follower.spice)
   diff <(tclsh scripts/sorted_netlist.tcl build/before/divtail_shaper.spice) \
        <(tclsh scripts/sorted_netlist.tcl build/cells/divtail_shaper.spice)

When the circuit changes after a redraw, bring the drawing up to date and
compare its netlist in the same way with the netlist written from the
schematic that holds the changed circuit, in place of ``build/before``.

Each of the six drawings was compared in this way with the netlist written
from the grid schematic of the same circuit, and every comparison printed
nothing, so the sorted netlists are identical. The ``.subckt`` lines and their
port order are part of the compared text. The bias cell's PMOS diode was then
renamed from MPV to MPVD, because its NMOS unit carries the name MPV too.

The follower was drawn again for its second pass from a reference netlist of
the new circuit. Its sorted netlist matched the reference in every device,
connection and value, apart from the nrd, nrs, sa, sb, sd, mult and m fields
that xschem writes on every transistor line. RVREF, CVREF, the servo's cascodes and
the last size changes (MCG, MNRC, MSTP, CCPL) were then drawn into the sheet, and the netlist that
``make netlist`` writes from it is the one that the layout matches in LVS.
For the start-up fix the sheet was edited again from a reference netlist, and
its sorted netlist matched that reference exactly, parameters included. RSR
was then redrawn as one instance array of 40 units of RS in series
(RSR[39:0]), as the layout draws it, and the netlist from the sheet matches
the layout in LVS.
