Shaper reference level
======================

With the smaller C4, N4 swings about 50 mV at 50,000 e. At ss_hot the
linearity error was 2.6%, with the positive peaks compressed already at N4.
N4 sat at 0.97 V there, which leaves the follower's cascoded source about
50 mV of saturation margin at 1.71 V. RTRIM was shortened from 16.1 µm to
12 µm, which lowers N4 by about 25 mV at every corner. The error fell to
2.18% at ss_hot, still over the 2% row, and N4 at ff_cold is 0.903 V, at the
edge of its 0.90 V row. The row stays open. The lever left is the follower's
source degeneration, which trades headroom against noise.
