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
(doc/failures/follower-input-bias-20ua.rst), so the follower runs far below
it. Row ``input_bias`` is printed as unmet, with the three records.

The second pass lowered the bias from 5 µA to 4 µA, with every degeneration
resistor made longer so that the drops stay at 0.42 V in the sink and 0.45 V
in the source. The sink and source then carry a fifth less noise power, while
the common-gate device, whose series noise falls as its current rises, gives
a little more. On the schematic at ff_hot, with the new amplifier in place,
this took ENC from 902 e to 884 e. A 50,000 e delta charge drives about
1.6 µA through the follower, 0.4 of the bias, and row ``linearity`` stays
under 2 %.

ENC aim
-------

Row ``enc_aim`` holds ENC at 855 e, 5 % inside the specification's limit, at
every corner. The clean-clone run gives 837 e at ff_hot with the core
extracted, against 818 e on the schematic in the run behind the table
below, and 669 to 785 e at the other corners. ff_hot is the noise corner,
because low poly resistance raises
the 4kT/R of every degenerated source. The stretch row of 600 e is not
expected at 1.8 V.

Regulating amplifier
--------------------

The amplifier holds IN at VREF_IN by construction, with one DC loop and no
element that exists only to trim its operating point.

- The input devices MINA and MINB (1440 µm in all) have their sources on VDD.
  Their gate G1 is coupled to IN by CCPL (16 units). MAMPREF carries the
  10 µA of IB_AMP and gives PA, from which the cascode gate PCF, the servo's
  tail and MLS's bias are taken.
- GATE is loaded by RL (3 kΩ) and the degenerated sink MLS (400/0.5 µm on
  the 1.1 kΩ RS), which takes about 0.5 mA. The sink sets the amplifier's
  gain near 20 at tt, which the common-gate device's noise needs, and lets RL
  stay quiet. MLS's gate VS is a fixed copy of the replica: MPLSR copies
  MAMPREF's current at 1.3 times into the diode MLSR, one finger of MLS on
  RSR, 40 units of RS in series, and RF with CS filters the diode's noise off
  VS. MLS then carries 40 times MPLSR's current, 0.46 to 0.58 mA over the
  corners (schematic operating points run outside the sign-off).
- The servo (MSA and MSB on a 10 nA tail, the mirror MSC and MSD) compares IN
  with VRF and drives its output current into G1, so it holds IN at VRF by
  setting CCPL's charge. G1 then sits wherever the input devices carry what
  RL and MLS take, within 14 mV of PA over the corners (schematic operating
  points run outside the sign-off). The servo's drains, DSA and G1, both sit
  one PMOS VSG under VDD, which keeps IN 1.5 to 2.2 mV under VREF_IN at the
  nominal corners with the core extracted (``signoff sim`` of bench ``tcd``
  without samples) without a cascode
  (doc/failures/follower-servo-offset.rst). By hand, its small-signal time
  constant (CCPL over the pair's transconductance) is about 130 µs, and it
  moves IN by up to 0.6 V/ms, its tail current over CCPL.
- MSU, an lvt NMOS from VDD to G1 with its gate on GATE, lifts G1 at
  power-up while the amplifier is railed with GATE near VDD. At the
  operating point GATE sits 0.1 to 0.4 V under G1 and MSU carries under
  1 nA. From a supply ramp of 1 µs, 10 µs or 1 ms, IN reaches its operating
  point within 2 ms at every corner (bench ``startup`` with ``tramp``,
  doc/failures/follower-start-up.rst).
- VREF_IN reaches the servo through RVREF and CVREF. Without them the servo
  passed VREF_IN's noise into the band, and the bias cell's share grew from
  121 e to 171 e at ff_hot on the schematic.
- MCG and MNRC are 40/0.5 µm. The shorter common-gate device took ENC at
  ff_hot from 875 e to 847 e on the schematic.

The servo's current enters at G1, where the noise of its pair and mirror
reaches the amplifier's input directly. On the schematic at ff_hot, device
shares summed as power, the servo with its tail gives 73 e and the MLS bias
chain (MPLSR, MLSR, RSR, RF) 11 e, so the DC loop's own parts give 74 e. The
follower before it gave 46 e there (its servo 36 e, the pseudo-resistor 27 e
and the cascodes 8 e), and the plan aimed at under 50 e. The tail sets the
trade: in scratch runs with RSR drawn as one 160 µm device, 5 nA gave 50 e but, with
MSU in place, left IN up to 31 mV off its operating point 2 ms after a 10 µs
supply ramp and up to 208 mV after a 1 ms ramp, and 20 nA gave 110 e. With
the 10 nA tail ENC at ff_hot is 818.5 e against 816.7 e for the follower
before it, both on the schematic with the detector pulse resolved as in the
present benches.

Row ``in_level`` holds IN within 10 mV of VREF_IN over 30 samples at every
corner. ``doc/records/follower-margins.txt`` (``make margins``) gives every
device's saturation margin over the five corners and 30 samples on the
schematic. The smallest, 63.6 mV, is MSINK's at ff_hot. MSU is
off at the operating point and is marked apart.

ENC levers at ff_hot
--------------------

The first cut of the present amplifier left ENC within 5 % of the limit at
ff_hot, so the follower's bias and the amplifier's input were tried as
levers, one at a time and each on the one before it. Each row is one run of
the noise bench at ff_hot on the schematic outside the sign-off, with its
largest device shares in e rms (the two input devices summed as power).

.. list-table::
   :header-rows: 1

   * - Change
     - ENC (e)
     - Input devices
     - MCG
     - RSINK
     - RSRC
     - Outcome
   * - First cut of the present amplifier, 5 µA bias, CCPL of 9 units
     - 902
     - 437
     - 370
     - 374
     - 340
     - superseded
   * - Bias 4 µA, resistors made longer
     - 884
     - 433
     - 398
     - 338
     - 312
     - kept
   * - Input devices at 1.14 mA
     - 915
     - 401
     - 483
     - 342
     - 319
     - not kept, MLS left saturation at ff_hot
   * - Input devices of 2160 µm
     - 901
     - 448
     - 411
     - 339
     - 313
     - not kept, more gate capacitance
   * - CCPL of 14 units
     - 863
     - 411
     - 383
     - 338
     - 311
     - kept
   * - Source drop 0.48 V
     - 856
     - 411
     - 383
     - 338
     - 295
     - kept at 0.45 V, for MSRC's and MCPY's margins
   * - MCG and MNRC of 40/0.5 µm
     - 847
     - 412
     - 324
     - 338
     - 301
     - kept
   * - RL 13 µm and RS 3.6 µm, for more gain
     - 837
     - 418
     - 299
     - 336
     - 298
     - not kept, follower loop margin 61° at ss_cold
   * - RVREF and CVREF on the servo's reference
     - 829
     - 418
     - 299
     - 336
     - 298
     - kept
   * - RL 11 µm, RS 4 µm, CCPL of 16 units, cascoded servo on MLS
     - 833
     - 406
     - 321
     - 338
     - 301
     - superseded, did not start from a supply ramp
   * - Servo into G1 with a 10 nA tail, MLS on the replica, pulse rise resolved
     - 818
     - 399
     - 314
     - 332
     - 296
     - the sign-off's netlist

The extracted core adds about 19 e at ff_hot (837 e in the clean-clone run).

Supply rejection against the 900 e limit
----------------------------------------

The input devices' sources are on VDD, so the loop holds VDD less V(IN)
constant in band and IN follows VDD (row ``in_supply_rejection``, bench
``psrr``). Referring IN to VSS needs a device that senses IN against a
VSS-referred level with about the input devices' transconductance, and that
device's noise adds to theirs. Three attempts were recorded
(doc/records/supply-rejection-1.txt to -3.txt):

.. list-table::
   :header-rows: 1

   * - Attempt
     - IN's response to VDD
     - ENC at 5 pF, tt and ff_hot
   * - A local rail from a native follower, its gate held by a servo
     - -16.9 dB
     - 961 e and 1,248 e
   * - The same rail three times as wide, with 0.4 mA more through it
     - -18.1 dB
     - 954 e and 1,234 e, 2.13 mA of supply
   * - A PMOS pair whose second gate is VSS-referred
     - -22.3 dB
     - 1,021 e and 1,251 e

The 900 e limit binds, so the input devices stay on VDD, and the rejection
row is kept as out of reach with the three records.

ENC by device at ss_hot and ff_hot
----------------------------------

The split below comes from the noise bench's summary at 5 pF on the schematic
netlists, each device's share summed as power within a group. Before is the
follower of the first pass with its bias cell, after is the present one. Both
were run outside the sign-off, before with the kit's corner files included as
scripts/crossings.tcl includes them and after with ``signoff sim
signoff/divtail.toml noise --schematic``. The after columns resolve the
detector pulse's rise as the present benches do, which lowers every share by
about 2 %.

.. list-table::
   :header-rows: 1

   * - Group (e rms)
     - ss_hot before
     - ss_hot after
     - ff_hot before
     - ff_hot after
   * - sink at IN (RSINK, MSINK)
     - 429
     - 379
     - 408
     - 362
   * - source into N4 (RSRC, MSRC)
     - 419
     - 359
     - 405
     - 352
   * - common-gate device MCG
     - 276
     - 220
     - 360
     - 313
   * - input devices (MIN, or MINA and MINB)
     - 336
     - 337
     - 419
     - 399
   * - cascodes (MINC, or MINCA and MINCB)
     - 24
     - 23
     - 48
     - 42
   * - GATE load (RLOAD, or RL, MLS and RS)
     - 66
     - 121
     - 101
     - 164
   * - trim path (MTRIM, RTRIM)
     - 113
     - 0
     - 172
     - 0
   * - G1 bias (RBIAS, or MSU)
     - 135
     - 0
     - 137
     - 0
   * - DC servo, its tail and its reference filter
     - 78
     - 70
     - 118
     - 73
   * - MLS bias (MPLSR, MLSR, RSR, RF)
     - 0
     - 7
     - 0
     - 11
   * - rest of the follower
     - 37
     - 48
     - 42
     - 53
   * - shaper
     - 305
     - 299
     - 302
     - 297
   * - bias cell
     - 121
     - 121
     - 121
     - 120
   * - gain stage
     - 151
     - 148
     - 127
     - 125
   * - integrator and buffer
     - 50
     - 49
     - 47
     - 46
   * - all devices
     - 851
     - 765
     - 915
     - 818

The cuts of the trim path and of RBIAS, the 4 µA bias and the shorter
common-gate device carry most of the gain. The extracted figures at every
corner are those of row ``enc`` in the README.

Level of N4
-----------

N4 must sit between 0.90 V and 1.00 V, because the follower's source needs
its drop above it and the gain stage's NMOS pair needs about 0.9 V of common
mode below it. N4 rests at the shaper's reference VR, which is a diode-
connected NMOS with RTRIM (16 µm) in series, so it follows the gain stage's
threshold over the corners. Over 30 fixed-seed mismatch samples at each
of the five corners, the clean-clone run with the core extracted gives
0.912 V at the lowest (ff_hot) and 0.984 V at the highest (ss_hot) (row
``n4_level``).

With VTCD at VSS only R3 holds N4, so the follower's net output current
moves it about twice as far as with the gm4 loop on, which holds N4 within a
few millivolts of VR. Over the same samples with the core extracted, N4 then
spans 0.906 V (ff_hot) to 0.997 V (ss_hot), inside the window (row
``tcd_n4_level_samples``), and the nominal corners stay inside it too (row
``tcd_n4_level``). The margin is only 6 mV, and nothing but R3 and the
follower's balance sets it, so the slow loop that would hold N4 in this mode
is still listed in signoff/pending as not built (``tcd_n4_loop``). The switch that ties X to VR was an
NMOS that did not conduct at ss, 0 C, and is now a low-threshold PMOS
(doc/failures/shaper-vtcd-switch.rst).

Output resistance of the follower
---------------------------------

The plan asks for more than 10 MΩ at OUT so that gain and Q do not move with
the load. The uncascoded 40/2 µm source at 4 µA gives 13.8 MΩ at tt and
9.1 MΩ at ff, 70 C, 1.71 V in the follower's block bench (``make crossings``,
schematic). Larger units raise it but add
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
zero as the network sets them and gave 0.30 to 1.60 % over the four corners
of that time (2.26 to 4.60 % over the five corners in the clean-clone run at
7abe33c, where the benches resolve the detector pulse's rise). Its peak comes
3.5 to 5.5 ns early at every corner in that run, because the gain stage's
second pole near 2.5 ns and the shaper's own departure from second order have
no place in H(s).
