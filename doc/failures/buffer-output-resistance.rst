Buffer output resistance and Gm peaking
=======================================

Run ``buf3`` (low-Vt pair with L = 0.5 µm, drains on the pins) gave 37 kΩ
output resistance, well below the 200 kΩ needed, and 6.7 dB of peaking in the
transconductance near 150 MHz.

Cause
-----

The short low-Vt device has a drain conductance of about 0.2 mS at 210 µA, and
its large gate-drain capacitance coupled the pair gates into the pins, which
is the likely source of the peaking.

Fix
---

A low-Vt PMOS cascode (MCP, MCN) with its gate on VSS was added to each pin. It
needs no bias line, because its source-gate voltage puts the pair drains at
about 0.45 V. Run ``buf4`` gave 429 kΩ and no peaking. The worst case over the
corners is 267 kΩ (ff, 0 C).
