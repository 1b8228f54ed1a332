Follower servo range
====================

In the first runs with the servo, IN settled at 0.62 V instead of the 0.55 V
of VREF_IN. The servo output VC had reached the top of its range, about one
PMOS threshold above VREF_IN, and MTRIM could not sink the current that the
operating point needed.

The trim device is now a wide ``nfet_01v8_lvt`` with 1 kOhm of degeneration,
so VC sits near 0.83 V at tt and 0.91 V at ss. The wells of MSERVOA and MSERVOB
are tied to VDD, which raises the tail and the top of the range. IN now lies
within 1 mV of VREF_IN at tt, ss and ff.

This note describes a circuit that is gone. The servo, the trim device MTRIM
and its 1 kOhm degeneration were removed in the follower's second pass,
because the servo had in fact railed at every corner (VC at 1.20 V at tt and
1.31 V at ss_hot, IN 28 to 64 mV above VREF_IN). The present follower holds
IN with a servo on the degenerated sink MLS at GATE, described in
``doc/decisions.rst`` under "Regulating amplifier".
