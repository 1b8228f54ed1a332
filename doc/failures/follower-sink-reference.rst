Follower sink reference
=======================

Once the source's 1 % trim was removed, N4 moved by 14 to 40 mV between the
two VTCD states in the sign-off run (40 mV at ss_cold). The follower pushed a
net DC current of up to about 180 nA into N4, which only R3 absorbs when VTCD
is at VSS.

Cause
-----

The sink's reference MNREF was a plain diode with about 0.5 V across it,
while MSINK works at about 0.15 V under the common-gate device. The two
currents differ by the sink's finite output resistance at such different
drain voltages.

Fix
---

A device MNRC, equal to MCG and driven from the same GATE node, now sits
above MNREF. It holds MNREF's drain at the level of IN, as MCG holds MSINK's,
so the reference sees the drain voltage of the device that copies it. The
source's copy MCPY drains into NG, close to N4's level. No resistor is
trimmed. The move between the two VTCD states at the nominal corners is now
2.1 to 13.4 mV.

The six matched resistors are res_high_po_0p69, twice the width and area of
the earlier ones, for matching. Over 30 mismatch samples at ss_cold the
spread of N4 with VTCD at VSS fell from a sigma of 25 mV to 15 mV.
