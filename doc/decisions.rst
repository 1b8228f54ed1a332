Design decisions
================

These are the points that the specification leaves open, or where two of its
requirements pull against each other, with the numbers that settled them.
Figures name the run that made them.

Follower bias against the 900 e limit
-------------------------------------

The specification asks for an input bias of about 20 µA and for at most
900 e rms at 5 pF. A degenerated current source adds about 4kT·I/V of noise
current, and the follower's current passes through two of them, the sink at
IN and the source into N4. At 1.71 V each can take only about 0.5 V of drop.
Three attempts at 20 µA gave 1,496 to 1,957 e rms at ss_hot on the schematic
(doc/failures/follower-input-bias-20ua.rst), so the follower runs at 5 µA,
which is still three times the 1.6 µA peak current of a 50,000 e delta
charge. Row ``input_bias`` is printed as unmet, with the three records.

ENC aim
-------

The channel was aimed at 800 e rms or less at ss_hot, to leave room for the
drawn core. The schematic sign-off run gave 863 e rms, and the run with the
core extracted gives 869 e rms. The sink and source resistors still give about 400 e each
at ss_hot. The stretch row of 600 e is not expected at 1.8 V.

Level of N4
-----------

N4 must sit between 0.90 V and 1.00 V, because the follower's source needs
its drop above it and the gain stage's NMOS pair needs about 0.9 V of common
mode below it. N4 rests at the shaper's reference VR, which is a diode-
connected NMOS with RTRIM (16 µm) in series, so it follows the gain stage's
threshold over the corners. Over 30 fixed-seed mismatch samples at each
corner, the sign-off run with the core extracted gives 0.913 V at the lowest
(ff_cold) and 0.985 V at the highest (ss_hot) (row ``n4_level``).

With VTCD at VSS only R3 holds N4, so the follower's net output current
moves it about twice as far as with the gm4 loop on, which holds N4 within a
few millivolts of VR. Over the same samples with the core extracted, N4 then
spans 0.896 V (ff_cold) to 0.995 V (ss_hot), so one sample falls 4 mV under
the window (row ``tcd_n4_level_samples``, listed in
signoff/pending). The nominal corners
stay inside it (row ``tcd_n4_level``). The switch that ties X to VR was an
NMOS that did not conduct at ss, 0 C, and is now a low-threshold PMOS
(doc/failures/shaper-vtcd-switch.rst).

Output resistance of the follower
---------------------------------

The plan asks for more than 10 MΩ at OUT so that gain and Q do not move with
the load. The uncascoded 40/2 µm source gives 11.1 MΩ at tt and 8.7 MΩ at ss,
70 C, 1.71 V in the follower's block bench. Larger units raise it but add
noise (doc/failures/follower-source-headroom.rst). The gain, peaking, tail and
shaper-loop rows, which a low resistance would move, are met at every corner.

Loop break points
-----------------

The follower and the shaper close their loops inside cells that are drawn, so
bench ``loops`` breaks each one in a copy of the simulated netlist: the
follower at MCG's gate, where the amplifier drives it, and the shaper at the
gate of the gm4 input device on N4. Both points are high-impedance gates, and
Tian's double injection accounts for their loading.

Rtc fault against the tail residue
----------------------------------

The planted fault that halves Rtc was expected to leave 18 to 22 % of the
peak 200 ns after it. On this network it leaves 1.04 to 6.22 %, against the
15 % limit, so row ``tail_residue`` does not catch it
(doc/failures/shaper-rtc-fault-residue.rst). Bench ``loops`` fits
τtc = 215.6 ns at tt with the fault in place against 211.1 ns without it,
because Rtc returns to the VR node, which is not an AC ground near the zero
(doc/failures/shaper-zero-vr-node.rst). The fault's second entry, aimed at
the model's own tail residue, misses for the same reason. Both entries stay
in ``signoff/divtail.toml`` as listed misses in ``signoff/pending``.

Model parameter fits
--------------------

Bench ``model`` takes each parameter of H(s) from its own block inside the
channel, so every block sees its real load. The follower's current gain is
N4's response to the detector current over its response to a current
injected at N4. The shaper's impedance is N4's response to that injected
current, and A with τg is the differential output over N4. The shaper's Rm,
τtc, τs and Q come from the admittance form Y4 = jωC4 + ga + gb/(1 + jωτtc)
that bench ``loops`` also uses, which finds the zero from the peak of the
dynamic term near 750 kHz. Each single pole (τin, τg) keeps its block's phase
at 2 MHz, so it keeps the block's delay. The load's own 1 kΩ · 5 pF is taken
out of the output, and the rest of the output node (its wiring and the
buffer's own capacitance) is left in τg.

A least-squares fit of the shaper's impedance over 10 kHz to 30 MHz was also
tried at tt, once outside the sign-off, with numpy on the AC responses of
one run of the model bench's deck. That run and its fit are not committed,
and they are also the source of the 2.5 ns pole and the 9 % figure below.
The least-squares fit matches the impedance better
(within 6 % against 9 %), but it puts the zero at 191 ns and leaves the
model's delta peak 3 to 5 % under the transistors', against 0.7 % for the
admittance fit. The admittance fit was kept, because it keeps Rm and the
zero as the network sets them and gives 0.30 to 1.60 % over the corners. Its
peak comes 3.6 to 4.5 ns early at every corner, because the gain stage's
second pole near 2.5 ns and the shaper's own departure from second order have
no place in H(s).
