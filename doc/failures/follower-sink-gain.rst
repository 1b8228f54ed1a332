Follower sink at GATE
=====================

A native NMOS sink (40 devices of 10/0.5 um) was tried at GATE, because its
low VGS would have let a PMOS-input servo drive it. In the runs that compared
them, it gave 865 to 878 e at ff_hot on the schematic, against 839 to 856 e
with an lvt sink. Its low output resistance in parallel with RL lowers the
amplifier's gain, and the common-gate device's noise rises as that gain
falls. The sink is an lvt 400/0.5 um device again, now on a
fixed bias from the replica MLSR.
