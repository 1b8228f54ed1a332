Rtc fault and the tail residue
==============================

The planted fault that halves Rtc, in the shaper's schematic and in its
layout script alike, is caught neither by row tail_residue nor by the model's
row model_tail_residue. With the shaper extracted, the sign-off's fault runs
of ``make test`` on a clean clone at commit 988b769 give a tail residue of
1.67 % at tt, 1.31 % at ss_cold, 1.04 % at ss_hot and 6.22 % at ff_cold with
the fault in place, against the 15 % limit. The same run gives 0.98 %,
4.77 %, 4.61 % and 4.77 % without it. The model, fitted on the faulted
channel, gives 4.26 %, 2.55 %, 4.27 % and 6.87 %, against 0.78 %, 1.99 %,
0.66 % and 4.81 % without the fault, so the fault moves the model's figure
but leaves it under the limit.

Cause
-----

Halving Rtc hardly moves the zero. Bench ``loops`` fits τtc = 215.6 ns at tt
with the fault against 211.1 ns without it, because the VR node at Rtc's far
end is not an AC ground (doc/failures/shaper-zero-vr-node.rst). The plan's
estimate of 18 to 22 % was made for the network of the MICA paper, in which
the zero sits at Rtc·C3 and follows Rtc exactly. Even with VR held, the
zero would only move from about 145 ns to about 113 ns, because R3 loads X.

Status
------

The fault entry stays in signoff/divtail.toml and its miss is listed in
signoff/pending. No limit and no part of the design was changed to catch it.
