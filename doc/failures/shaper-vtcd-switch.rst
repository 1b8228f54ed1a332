VTCD switch at the slow corner
==============================

With VTCD at VSS, an NMOS switch (MNOFF, nfet_01v8 2/0.5 µm) tied X to VR.
Over 30 mismatch samples at ss_cold, with the core extracted, N4 then spread
over 0.947 to 1.016 V, three times as wide as with the gm4 loop on, and left
its 0.90 to 1.00 V window (``signoff sim signoff/divtail.toml tcd --corner
ss_cold --samples 30``).

Cause
-----

The switch's source sits at VR, about 0.98 V, with its body at VSS. At ss and
0 C its threshold with that body bias is close to the 0.73 V that a 1.71 V
gate leaves it, so it barely conducted. X then hung on Rtc, and the
follower's net output current moved N4 by (R3 + Rtc) in place of R3. In one
sample X stood 10 mV away from VR.

Fix
---

The switch is now MPTIE, a low-threshold PMOS (pfet_01v8_lvt 2/0.5 µm) in an
arm of the gm4 mirror's well, with its gate on VTCD itself, so the inverter
that made VTCDB is gone. With VTCD at VSS it has nearly a volt of gate drive
at every corner, and X stays within 0.5 mV of VR. The same command with the
fix gave 0.956 to 1.000 V at ss_cold and 0.957 to 1.0002 V at ss_hot, so one
sample at ss_hot was still 0.2 mV over the window. What is left is the
follower's net current through R3 alone (13.5 mV in that sample), and a
switch four times as wide moves it by 0.3 mV.

Each sample's draw follows the order of the devices in the netlist, so the
redrawn schematics of the other cells gave the sign-off run new samples. On
the present netlists it gives 0.896 to 0.995 V over the four corners, and one
sample at ff_cold, where the NMOS switch had conducted, is 4 mV under the
window. The row ``tcd_n4_level_samples`` stays in signoff/pending with its
figures.
