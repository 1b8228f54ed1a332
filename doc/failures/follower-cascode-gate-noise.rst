Follower cascode gate noise
===========================

A noise breakdown at 10 MHz of the typical follower run showed RAMPCAS and
MAMPREF contributing 0.40 and 0.22 pA/rtHz at IN, more than the input device.
Their noise sat on the gate of the amplifier cascode MINC, moved the drain of
MIN and coupled into its gate through the large gate-drain capacitance.

The cascode gate is now fed through RCASF and CCASF, with a corner near
16 kHz. The input-referred noise at 10 MHz fell from 1.24 to 1.03 pA/rtHz.
