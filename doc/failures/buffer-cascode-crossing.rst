Buffer cascode at the fast, hot, low-supply crossing
====================================================

At ff, 70 C and 1.71 V (crossing ``ff_hot_low`` of ``make crossings``) the
buffer's output cascode MCN leaves saturation: its margin is -55 mV against
116 mV at tt, and the buffer's output resistance falls from 414 kOhm to
80 kOhm.

Cause
-----

The cascodes MCP and MCN are lvt PMOS devices with their gates on VSS, so
their sources sit one source-gate voltage above VSS. At the fast corner and
70 C that voltage is only about 0.32 V, while the output pins stand at about
0.24 V across their 1 kOhm loads, which leaves 71 mV where the device needs
126 mV.

Attempt
-------

Regular-threshold PMOS cascodes (pfet_01v8, same size) were tried in the
block bench. Their margin at that crossing rose to 0.57 V, but at tt the
higher source voltage starved the input pair: Gm fell from 1.0 to 0.26 mA/V
and the linearity error rose from 0.44 % to 3.8 %. The change was not kept.

Fix
---

The cascode gates now sit on CG, a copy of the buffer's 10 µA bias (MRC) into
a 14 µm res_high_po_0p35 resistor (RCG) to VSS. CG stands at 0.13 to 0.19 V,
so the cascode sources rise by that much over the rail while the device stays
low-threshold. In the buffer's block bench (``make crossings``, schematic) the
cascode margin at ff_hot_low is now 98 mV and the output resistance 337 kOhm,
the input pair keeps at least 0.22 V of margin at every crossing, and Gm is
0.99 mA/V at tt. The extra branch draws 10 µA.
