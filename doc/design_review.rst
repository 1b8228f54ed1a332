Design review
=============

The channel's plan was reviewed before any circuit was drawn, and again by a
second reading of the plan and the specification. Each finding below is a case
that failed on the plan as it then stood. The table gives the fix that the
design now carries and the row, bench or test of this project that covers it.
A finding whose cover is not built yet says so.

Rows named here are those of ``signoff/divtail.toml`` and the specification
rows that it includes. Every row runs at the corners tt, ss_cold, ss_hot,
ff_cold and ff_hot.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Peaking time was budgeted at N4. With the 2 ns input, a 3 ns
       gain-stage pole and the 5 ns load pole the delta peak fell at 42 ns at
       tt and 48 to 51 ns at ss_hot, past the 45 ns limit.
     - serious
     - Every time figure is taken at the output pins with every pole. The
       rise comes from a 20 ns pole in the gain stage.
     - Row ``peaking`` (bench ``delta``).
   * - 2
     - A slow follower (τin 37 ns) made its common-gate device a series noise
       of 4 nV/√Hz or more, worth 700 e alone.
     - serious
     - The follower is fast (τin about 3 ns, Gms1 about 2 mS) and the rise
       pole sits after every front-end noise source.
     - Row ``enc`` (bench ``noise``), which also prints each block's share of
       the ENC.
   * - 3
     - Noise entering at N4 was weighted as if it came through the follower,
       so the 750 e budget was really about 950 e.
     - serious
     - Each source is budgeted at its own node. With the fast follower a
       white current at IN or N4 weighs about the same.
     - Row ``enc`` (bench ``noise``).
   * - 4
     - IN followed VDD while N4 was set from VSS. At ss_cold the sink left
       saturation and the gain fell to 8.7 mV/fC.
     - serious
     - A PMOS-input amplifier holds IN at VREF_IN, which is referred to VSS.
       N4 is held near 0.95 V by the shaper.
     - Rows ``function``, ``gain``, ``linearity`` and ``n4_level`` at ss_cold
       and ff_cold, and the crossing runs of ``make crossings``
       (``doc/crossings.rst``).
   * - 5
     - The amplifier's input capacitance (1.5 to 2.7 pF) was left out of the
       total at IN.
     - serious
     - The total at IN is taken as 6.5 pF with up to 1.5 pF of amplifier.
     - Row ``enc`` (bench ``noise``) and the follower's τin printed by bench
       ``loops``.
   * - 6
     - The integrator's offset was its current mismatch over a tiny Gm, about
       150 mV with 5 µA branches. An unbuffered output left 0.4 V of error.
     - serious
     - Branches of 50 nA or less from long mirrors and a cascoded output
       (DC gain of 150 or more).
     - Row ``offset`` with 30 fixed-seed mismatch samples (bench ``offset``).
   * - 7
     - A plain pair (V_lin 75 mV) took 3 ms to slew the integrator after
       power-up.
     - serious
     - The integrator's linear input range is 0.3 V or more.
     - Row ``startup`` (bench ``startup``).
   * - 8
     - With the integrator's inputs swapped, the operating point can still be
       the balanced one, so the offset row passes.
     - serious
     - The offset loop's margin is taken from its return ratio with the phase
       counted from DC, so positive feedback gives a negative margin. The
       start-up figure is taken against zero, not against the final value.
     - Row ``offset_loop`` (bench ``loops``), which also sweeps an open copy
       of the loop at DC, and row ``startup``. Fault
       ``integrator_inputs_swapped`` in ``signoff/divtail.toml``.
   * - 9
     - Rtc at 60% gave a residue of 15.0% at tt, too close to the limit for a
       planted fault.
     - minor
     - The planted fault halves Rtc.
     - Fault ``shaper_rtc_half``. On the present network, where R3 loads X,
       it leaves the residue at 1.2 to 6.2 % and is not caught; it is listed
       as a miss (``doc/failures/shaper-rtc-fault-residue.rst``).
   * - 10
     - A start-up run held to a 1 ns step cost about 40 CPU-minutes.
     - minor
     - The start-up deck sets no maximum step.
     - The sign-off time that ``.ci/run`` prints.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - No bench tied VTCD to VSS, so a dead pin would pass. Turning gm4 off
       could also remove its standing current from N4 and move N4 by about
       100 mV.
     - serious
     - gm3 is a poly resistor from N4 to X and gm4 a balanced
       transconductor into X, so no standing current flows into N4 and N4
       rests at the shaper's reference. VTCD at VSS turns gm4 off and ties X
       to the reference through a low-threshold PMOS. The follower's sink and
       source are matched mirrors, so its net DC current into N4 is near
       zero. N4 moves by 1.9 to 10.9 mV between the two states in the
       sign-off run.
     - Bench ``tcd`` with rows ``tcd_function``, ``tcd_n4_level``,
       ``tcd_n4_level_samples``, ``tcd_offset`` and ``n4_level``.
   * - A2
     - The offset loop was sized at exactly 50 µs at tt, so the fast corner
       gave about 37 µs and no row saw it.
     - serious
     - The loop is sized for about 70 µs at tt (29 pF over about 82 nS).
       The sign-off run gives 60.5 µs at ff_cold.
     - Row ``offset_tau`` (bench ``loops``).
   * - A3
     - The specification puts the input bias at about 20 µA, but the follower
       runs at 5 µA because 20 µA through its sink and source would alone cost
       about 1,100 e of noise.
     - serious
     - The 900 e limit binds and the 5 µA design is kept (finding 16 below).
     - Row ``input_bias`` (bench ``loops``), out of reach with three
       records, listed as unmet in ``signoff/pending``.

Review of the first cut
-----------------------

The first transistor channel was read as a whole: the six netlists, the
benches, the pending list, the ENC estimator and the noise summaries and
pulses of one sign-off run at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The ENC estimator read only the ``onoise_total_r`` lines of the noise
       summary, so every MOSFET (``onoise_total.m``) was left out of the
       block shares, and the quoted split was wrong.
     - serious
     - ``divtail/enc.py`` reads both forms, keeps one total for each device
       and exits non-zero, naming the file, when the devices' power differs
       from ``onoise_total`` by more than 1 %. The split in the README and in
       ``doc/failures/enc-ss-hot.rst`` is now taken from every device.
     - pytest cases on ``tests/cases/enc/channel_summary_5p.txt`` (an excerpt
       of the noise bench's own summary at tt with both forms), its copy
       with one device missing and its garbled copy; the noise bench's post
       step at every corner.
   * - 12
     - The follower's and the gm3/gm4 loop's phase margins came from the Q of
       a second-order fit of the closed loop, which a parasitic pole outside
       the fit can leave unchanged.
     - serious
     - Bench ``loops`` is a command (``benches/loops.tcl``) that breaks each
       loop at a gate inside its cell, in a copy of the simulated netlist:
       the follower at MCG's gate, the shaper at the gm4 input's gate. It
       measures the return ratio by Tian's double injection and takes the
       margin at the last unity crossing. The fitted Q figures are still
       printed.
     - Rows ``follower_loop`` and ``shaper_loop`` at every corner.
   * - 13
     - The schematics were grids of labelled devices with no wires.
     - serious for review
     - ``divtail_follower`` and ``divtail_shaper`` are redrawn with wires,
       signal from left to right and supplies at the top and bottom
       (``doc/schematics.rst``). The other four cells are still grids.
     - The sorted netlists before and after the redraw, compared with
       ``scripts/sorted_netlist.tcl``, were identical.
   * - 14
     - The README claimed that MICA's equations hold exactly, but R3 loads X.
     - moderate
     - The README gives the shaper's own transfer function with R3.
     - The fitted τtc, τs and Q that bench ``loops`` prints.
   * - 15
     - N4's level rested on the balance of two 5 µA currents, with no
       mismatch sample taken.
     - serious
     - The sink's reference is held at the drain voltage of the sink
       (``doc/failures/follower-sink-reference.rst``), the trim is gone, and
       the shaper's reference is set so that N4 sits mid-window.
     - Row ``n4_level`` with 30 fixed-seed samples at each of the four
       corners.
   * - 16
     - The input bias of about 20 µA conflicts with the 900 e row.
     - serious
     - The 900 e row binds and the follower stays at 5 µA. Three attempts at
       20 µA gave 1,496 to 1,957 e rms at ss_hot
       (``doc/failures/follower-input-bias-20ua.rst``).
     - Row ``input_bias``, with the three records as ``out_of_reach``,
       printed as unmet.

Review of the drawn and extracted channel
-----------------------------------------

The channel with its core drawn and extracted was read as a whole, with
operating points, mismatch samples and variant benches run on copies. It met
its rows at the four corners of that time by balances that the design did not
hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - ENC at 5 pF was 929 e at ff, 70 C, 1.71 V with low R and C, a corner
       that the sign-off did not run.
     - serious
     - Corner ff_hot joins both limits files and every row of the project.
       The follower's second pass (finding 18) brings ENC at ff_hot under the
       limit. The noise bench joins the crossing runs.
     - Every row at ff_hot, rows enc and enc_aim; the noise section of
       ``doc/crossings.rst``.
   * - 18
     - The follower's servo was railed at every corner, so IN sat 28 to 64 mV
       above VREF_IN (119 mV in one sample) and MSERVOB was in triode.
     - serious
     - A new DC loop: a servo compares IN with VREF_IN and drives its
       current into G1, setting CCPL's charge, while the sink MLS at GATE
       takes a fixed copy of the replica's current (finding 31). Every device
       that carries current keeps at least 50 mV of saturation margin at
       every corner and sample.
     - Row ``in_level`` (IN less VREF_IN within 10 mV, 30 samples at every
       corner); the margin record ``doc/records/follower-margins.txt``
       (``make margins``).
   * - 19
     - The trim path, the 1.8 MOhm RBIAS at G1 and the VR node added about
       250 e at ff_hot, and several filter capacitors did nothing.
     - serious
     - MTRIM, RTRIM, RLOAD, the old servo and RBIAS are gone, and CFP, CFN
       and CCASF are cut to three units. CVREF stays, with three units,
       because the new servo passes VREF_IN's noise into the band below its
       loop's crossover (about 120 e at ff_hot on the schematic without
       it). The VR node belongs to the shaper.
     - Rows ``enc`` and ``enc_aim``; the split by device before and after in
       ``doc/decisions.rst``.
   * - 20
     - The tail zero is not set by Rtc, so both planted Rtc faults are
       missed.
     - serious
     - Not built yet: the shaper's second pass takes it.
     - Faults ``shaper_rtc_half`` and ``shaper_rtc_half_model``, listed as
       misses in ``signoff/pending``, and the circuit fix, listed there as
       ``shaper_return``.
   * - 21
     - C4 is about 23 fF of the 76 fF at N4, and N4's run to the gain stage
       is not estimated.
     - serious
     - Not built yet: the shaper's second pass takes it.
     - Listed in ``signoff/pending``.
   * - 22
     - N4 and the gain follow the reference current, and N4 left its window
       in one sample with VTCD at VSS.
     - serious
     - Not built yet: the shaper's second pass takes it.
     - Row ``tcd_n4_level_samples``; the IREF rows are listed in
       ``signoff/pending``.
   * - 23
     - The model leaves out the offset loop and misses the tail pulse.
     - serious
     - Not built yet: the model's own pass takes it.
     - Listed in ``signoff/pending``.
   * - 24
     - Minor points: C3 is one instance with m, the amplifier's 1:90 mirror
       had no matched layout, two notes described an older servo, MN4A kept
       24 mV of margin in one sample.
     - minor
     - The replica MAMPREF sits in the middle of the MINA and MINB islands
       with end dummies, and the two notes say that their circuit is gone. C3
       and MN4A are not built yet.
     - The follower's layout and LVS; the shaper's points are listed in
       ``signoff/pending`` as ``shaper_units``.

Review of the second-pass plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - MN4A's reference follows IREF and the poly corner by about 56 mV.
     - serious
     - Not built yet: the shaper's second pass takes it.
     - Listed in ``signoff/pending`` as ``n4_reference`` and ``iref_rows``.
   * - 26
     - A DC-coupled PMOS pair doubles the amplifier's noise power.
     - serious
     - The single PMOS input stays. The pair was tried for supply rejection
       and gave 1,021 e at tt (``doc/records/supply-rejection-3.txt``).
     - Rows ``enc`` and ``in_level``.
   * - 27
     - VREF_IN's noise enters the band if it reaches the amplifier's input.
     - serious
     - VREF_IN reaches only the servo, through RVREF and CVREF (830 kOhm on
       3.3 pF, a corner near 58 kHz).
     - Row ``enc``.
   * - 28
     - With VTCD low nothing holds N4 but the follower's net current through
       R3.
     - serious
     - Not built yet: the shaper's second pass takes it.
     - Row ``tcd_n4_level_samples``.
   * - 29
     - The Rtc fault is marginal on the tail residue.
     - moderate
     - Not built yet: the shaper's second pass takes it.
     - Faults ``shaper_rtc_half`` and ``shaper_rtc_half_model``, listed as
       misses.

A supply-rejection run added a further finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - IN followed VDD with a gain of 0.95 at 1 MHz, because the PMOS input's
       source is on VDD, so 1 mV of supply pushes about 6 fC through the
       detector's 5 pF.
     - serious
     - Not fixed. A local rail from a native follower and a PMOS pair with a
       VSS-referred second gate were each tried, and none met both the
       rejection row and the 900 e limit, which binds (``doc/records/supply-rejection-1.txt``
       to ``-3.txt``). The rejection stays at about 0 dB.
     - Row ``in_supply_rejection`` (bench ``psrr``), out of reach with three
       records, listed as unmet in ``signoff/pending``.

Later runs added two more findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - From a supply ramp the follower stayed off its operating point, IN
       0.32 to 0.42 V high and 0.5 to 0.7 mV/fC 2 ms later.
     - serious
     - The servo drives G1 and MLS has a fixed bias
       (``doc/failures/follower-start-up.rst``).
     - Rows ``startup_gain`` and ``startup_peaking``.
   * - 32
     - The benches' 0.25 ns step lost 1.9 % of the detector's charge, so
       every delta figure read about 2 % low.
     - moderate
     - Breakpoints every 25 ps through each pulse's first nanosecond.
     - Row ``detector_charge`` (bench ``charge``).
