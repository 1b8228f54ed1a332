Follower output resistance
==========================

With 40/0.5 um PMOS units and 20/1 um cascodes the output resistance at OUT
was about 22 MOhm at tt and close to 10 MOhm at ss, 1.71 V, 0 C. Probing the
two sides at two N4 voltages showed the source side as the cause. The short lvt mirror
device has an output conductance near 19 uS in weak inversion, and the small
cascode multiplies it only by about 40.

The cascodes are now 40/1 um and the cascode drop RCAS is 29 kOhm, which gives
35 MOhm at tt and 11 MOhm at ss. Longer cascodes raise the resistance further
but cost headroom at ss, where the source branch has only about 0.28 V for
both devices.

The cascodes were removed later for headroom, and the uncascoded 40/2 um
units now set the output resistance (follower-source-headroom.rst).
