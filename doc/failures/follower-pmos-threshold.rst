Follower PMOS threshold
=======================

The first typical operating point of the follower testbench put the PMOS
mirror gate at 0.30 V and the IB_FOL pin at 0.16 V, far below the compliance
of the bias outputs. The regular ``pfet_01v8`` needs about 1.1 V of gate
drive at 5 uA (W = 40 um, L = 2 um) in these models, and tying the well to the
source does not bring it near 0.5 V.

Every PMOS in the follower is now ``pfet_01v8_lvt``, which needs about 0.54 V
for the same current. The IB_FOL pin now sits at 0.75 V at tt and 0.46 V at
ss, 1.71 V, 0 C.
