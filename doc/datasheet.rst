divtail datasheet
=================

divtail is one analog readout channel for microstrip gas chambers, built on
SKY130 at 1.8 V. It takes the detector's current, shapes each charge into a
pulse that peaks in about 36 ns, and cancels the detector's 200 ns ion tail
inside its own transfer function, so that at high rates a pulse does not
ride on the tail of the one before it. The output is a differential current
into two 1 kΩ ∥ 5 pF loads.

The channel has five blocks and a bias cell. A regulated common-gate
follower takes the detector current at a low input impedance. The shaper
turns that current into a voltage at N4 with a complex pole pair (gm3, gm4,
C3, C4) and a zero that cancels the ion tail. A cascoded NMOS pair with a
gain of 5 makes the signal differential and adds the pole that sets the rise
of the pulse. A class-A transconductance buffer of 1 mA/V drives the pins,
and a slow Gm-C integrator holds the output offset near zero.

::

               IREF ──► bias ──► IB_* (one bias current per block), VREF_IN

    detector          follower            shaper                 gain ×5, τg        buffer 1 mA/V
    Q/τt·e^(−t/τt) ─► IN ─► regulated ─► N4 (current in,  ─► INP          OUTP ─► INP   IOUTP ─► 1 kΩ ∥ 5 pF
    ∥ 5 pF             CG, τin 2 ns    voltage out): C4,     INN ◄─VCOMP  OUTN ─► INN   IOUTN ─► 1 kΩ ∥ 5 pF
                                       gm3, Rtc∥C3, gm4        ▲               │
                                       VTCD disables the zero  └── integrator ◄┘  (senses OUTP−OUTN)

Unless a figure says otherwise, it comes from the sign-off run of
``make test`` on a clean clone at commit 7abe33c, called the clean-clone run
below. In that run the drawn core (``divtail_follower`` and
``divtail_shaper``) was simulated from its extracted layout with
capacitance only, and the other four cells from their schematics with
estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - IN
     - input
     - detector current, DC held at VREF_IN (about 0.57 V) within 10 mV
   * - IOUTP, IOUTN
     - output
     - differential output current into 1 kΩ ∥ 5 pF to VSS on each pin
   * - IREF
     - input
     - 10 µA reference current pushed into the pin
   * - VTCD
     - static input
     - VDD enables tail cancellation, VSS disables it

Operating conditions
--------------------

The channel works from 1.71 to 1.89 V and from 0 to 70 °C. It needs a
reference current of 10 µA pushed into IREF from the supply. The detector
is modelled as a current Q/τt·e^(−t/τt) in parallel with 5 pF from IN to
VSS, with τt of 200 ns for the ion tail and 2 ns for a delta charge. Each
output pin drives 1 kΩ in parallel with 5 pF to VSS. Tie VTCD to VDD for
normal operation. Tie it to VSS only to disable tail cancellation, for
example to see the detector's uncancelled tail.

Every row of the sign-off is judged at the five corners below. Resistors and
capacitors follow the process corner, except at ff_hot, where a fast process
meets a low supply, a high temperature and low resistors and capacitors.
ff_hot is the noise corner, because low poly resistance raises the 4kT/R of
every degenerated source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - nominal
   * - ss_cold
     - ss
     - 1.71 V
     - 0 °C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 70 °C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - 0 °C
     - low
   * - ff_hot
     - ff
     - 1.71 V
     - 70 °C
     - low

Transfer function
-----------------

With tail cancellation on, the transimpedance from the detector current to
the differential output voltage is

::

    H(s) = A·Rm·(1 + s·τtc) / ((1 + s·τin)·(1 + s·τs/Q + s²·τs²)·(1 + s·τg)·(1 + s·τL))

where A is the gain stage's gain of 5, τin is the follower's input time
constant, τg is the gain stage's pole and τL is the 5 ns of the load. The
shaper is the network of the MICA paper (Enz, Krummenacher and Bellazzini,
"MICA: a multichannel integrated charge amplifier for the read-out of
multielectrode detectors", section 2.2) with one difference. Its gm3 is a
poly resistor R3 = 1/g3 from N4 to X, so it loads X. C4 sits at N4, C3 and
Rtc = 1/gtc run from X to the reference, and gm4 senses N4 and pulls its
current out of X. The shaper's transimpedance from the follower's current to
N4 is then

::

    Z(s) = (g3 + gtc + s·C3) / (g3·(gtc + gm4) + s·(C4·(g3 + gtc) + C3·g3) + s²·C3·C4)

so that

::

    Rm   = (1 + Rtc/R3) / (g3·(1 + gm4·Rtc))
    τtc  = C3·(R3 ∥ Rtc)
    τs²  = C3·C4 / (g3·(gtc + gm4))
    τs/Q = (C4·(g3 + gtc) + C3·g3) / (g3·(gtc + gm4))

These equations hold with VR, Rtc's far end and the reference of the gm4
pair, as an AC ground. In the built shaper VR is held by CVR (about 2 pF)
and a diode-connected bias, which is not an AC ground near the zero, so the
fitted τtc is 211 ns at tt where C3·(R3 ∥ Rtc) gives about 145 ns, and it
hardly follows Rtc (doc/failures/shaper-zero-vr-node.rst). The tail rows are
met with it, and the model takes τtc as fitted. With VTCD at VSS,
gm4 is off and X is tied to the reference, so the shaper becomes
R3/(1 + s·C4·R3).

Bench ``loops`` fits the shaper and the follower on the whole channel at
each corner. At tt the clean-clone run (core extracted) gives:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
   * - τin, follower input time constant, from the −3 dB frequency
     - 2.56 ns
   * - τs
     - 36.2 ns
   * - Q
     - 0.527
   * - τtc
     - 211 ns
   * - g3 (1/R3)
     - 3.64 µS
   * - gm4·Rtc
     - 2.37
   * - C4, all capacitance at N4
     - 76.4 fF

Bench ``model`` fits Rm, τin, τs, Q, τtc, τg and A at each corner for the
model (below). Its τin (4.10 ns at tt) is longer than the 2.56 ns above,
because ``loops`` takes τin from the follower's −3 dB frequency and the
model keeps the follower's phase at 2 MHz, which holds its delay.

Model parameters by corner
--------------------------

Bench ``model`` fits the parameters of H(s) on the channel at each corner,
with the core extracted, and runs the model with them. The follower's gain
and τin come from N4's response to the detector current over its response
to a current injected at N4, which is the follower's current gain into its
real load. The shaper's Rm, τtc, τs and Q come from the admittance at N4,
Y4 = jωC4 + ga + gb/(1 + jωτtc), whose dynamic term gives τtc and whose
value at 1 kHz gives Rm. A and τg come from the differential output over
N4, with the load's own τL = 1 kΩ · 5 pF taken out. Each single pole keeps
its block's phase at 2 MHz, so it carries the block's delay. Rm_off and
τoff are the same admittance with VTCD at VSS. Rm in the table is the
follower's gain times the shaper's DC transimpedance.

.. include:: datasheet_model.rst

τtc spans 159 to 270 ns over the corners. Because VR is not an AC ground,
the zero depends on the VR node's bias as well as on C3, R3 and Rtc
(doc/failures/shaper-zero-vr-node.rst). The tail rows are met at every
corner with it.

Results by corner
-----------------

The table below is generated from the clean-clone run by ``make datasheet``.
Every row except ``model_agreement``, ``model_tail_residue`` and
``core_tail_residue`` comes from the channel benches of
``signoff/divtail.toml``, with the core extracted and the other four cells
from their schematics. Row ``core_tail_residue`` comes from bench ``core``
of ``signoff/divtail_core.toml``, which also simulates the extracted core
with the other cells from their schematics. Rows ``model_agreement`` and
``model_tail_residue`` come from the model, with its parameters fitted on
the same netlists at the same corner. No row in this run comes from the
schematic of the follower or the shaper.

The offset rows take 30 fixed-seed mismatch samples at tt, and the two N4
rows and row ``in_level`` take 30 at each corner. For those rows each corner shows
its worst sample and that sample's number. ENC figures are estimates from
``.noise``, and a stretch row gates nothing. Row ``linearity`` drives eight
delta charges from −50,000 to +50,000 e and gives the deviation from the
least-squares straight line with offset through the eight charges, as a
fraction of the largest peak.

.. include:: datasheet_results.rst

.. image:: plots/delta.png

Differential output for a delta charge at the five corners, bench ``delta``, core extracted.

.. image:: plots/tail.png

Response to the 200 ns ion tail at tt with cancellation on and off, bench ``tail``, core extracted.

.. image:: plots/noise.png

Output noise density at 5 pF and ENC against detector capacitance, bench ``noise``, core extracted, estimates from ``.noise``.

The plots come from the sign-off run folders that ``make plots`` reads, so
they can come from a later run than the table.

Input and supply
----------------

The follower holds IN at VREF_IN by construction. A servo compares IN with
VREF_IN, filtered by RVREF and CVREF, and drives its output current into G1,
the gate of the input devices, which is coupled to IN by CCPL. It holds IN
through CCPL's own charge. The amplifier's load MLS takes a fixed copy of the
replica's current. In the clean-clone run IN stays within 7.3 mV of VREF_IN
over 30 samples at every corner (row ``in_level``), and every device that
carries current keeps at least 63.6 mV of saturation margin over the corners
and samples on the schematic (``doc/records/follower-margins.txt``).

The channel starts by itself from a supply ramp. Bench ``startup`` ramps VDD,
IREF and VTCD together from zero in 10 µs and sends a 10,000 e delta charge
2 ms after the ramp starts. In the clean-clone run, core extracted, the
differential output is within 5 mV of zero 0.75 to 1.04 ms after the ramp
starts (row ``startup``), IN sits 1.5 to 2.2 mV under VREF_IN just before the
charge, at its operating point, and the charge gives 17.17 to 25.93 mV/fC
with a peaking time of 31.9 to 41.5 ns (rows ``startup_gain`` and
``startup_peaking``). These are within 1.1 % and 0.2 ns of bench ``delta``,
which starts from the DC operating point. The bench takes the ramp time as
``tramp``. With ramps of 1 µs and 1 ms (``signoff sim signoff/divtail.toml
startup --schematic --at tramp=1u,1m``, schematic netlists, every corner)
the gain and peaking are the same, the output settles within 1.79 ms and IN
is within 2.4 mV of its operating point before the charge
(``doc/failures/follower-start-up.rst``).

The input devices' sources are on VDD, so IN follows the supply. Bench
``psrr`` puts 1 V AC on VDD, with the detector on VSS, and prints IN's largest
response from 100 kHz to 20 MHz, the differential output's largest response
over the same band, and the input charge that a 1 mV step on VDD is worth at
the output.

.. list-table::
   :header-rows: 1

   * - Corner
     - IN over VDD
     - Output over VDD
     - 1 mV step on VDD
   * - tt
     - -0.34 dB
     - 45.6 dB
     - 31,851 e
   * - ss_cold
     - -0.28 dB
     - 44.5 dB
     - 32,440 e
   * - ss_hot
     - -0.33 dB
     - 43.2 dB
     - 32,586 e
   * - ff_cold
     - -0.38 dB
     - 47.2 dB
     - 31,687 e
   * - ff_hot
     - -0.46 dB
     - 45.8 dB
     - 31,381 e

A millivolt of supply step is therefore worth more than the 25,000 e test
charge, so the supply must be kept quiet in the detector's bandwidth. A local
rail and a PMOS pair with a VSS-referred second gate were tried, and none met
both the rejection row and the 900 e limit (``doc/decisions.rst``, "Supply
rejection against the 900 e limit").

Unmet figures
-------------

The sign-off prints the items below as unmet, and ``signoff/pending``
lists each of them with its reason.

.. list-table::
   :header-rows: 1
   :widths: 18 17 15 50

   * - Item
     - Best figure
     - Required
     - Reason
   * - Input bias (row ``input_bias``)
     - 4.02 µA at tt, 3.99 to 4.05 µA over the corners
     - about 20 µA (16 to 24 µA)
     - The specification's 900 e limit binds. A degenerated source adds a
       noise current of about 4kT·I/V, and at 20 µA the follower's sink and
       source would each need more than 2 V of drop. Three attempts at
       20 µA gave 1,525, 1,496 and 1,957 e rms at ss_hot on the schematic
       (``doc/records/input-bias-20ua-1.txt`` to ``-3.txt``), so the row is
       out of reach and printed as unmet.
   * - IN's response to VDD (row ``in_supply_rejection``)
     - -0.28 dB at ss_cold, -0.46 to -0.28 dB over the corners
     - at most -20 dB from 100 kHz to 20 MHz
     - The input devices' sources are on VDD. Referring IN to VSS needs a
       device with about their transconductance, and its noise adds to
       theirs. Three attempts reached -16.9 to -22.3 dB at 954 to 1,021 e
       at tt (``doc/records/supply-rejection-1.txt`` to ``-3.txt``), so the
       row is out of reach and printed as unmet.
   * - Planted fault ``shaper_rtc_half`` and its model entry
       ``shaper_rtc_half_model``
     - not caught
     - rows ``tail_residue`` and ``model_tail_residue`` must fail
     - Halving Rtc hardly moves the zero, because Rtc returns to the VR
       node, which is not an AC ground near the zero, so the residue stays
       under the 15 % limit (``doc/failures/shaper-rtc-fault-residue.rst``).
       Both entries stay as listed misses until the shaper's second pass.

The stretch row ``enc_stretch`` is also missed, at 837 e rms against 600 e,
and is not expected at 1.8 V.

Power
-----

The idle channel draws 1.766 mA at tt in the clean-clone run (row
``supply_current``), which is 3.18 mW at 1.8 V. The specification sets the
limit of 2.0 mA at the typical corner alone, so no other corner is measured.

The split by block below comes from each block's own bench at tt with its
schematic (``make crossings``, ``doc/crossings.rst``). Each block's current
includes the bias current that it takes from the bias cell, and the bias
cell's figure leaves those currents out. The sum matches the channel's
figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current at tt
   * - Follower
     - 954 µA
   * - Buffer
     - 572 µA
   * - Gain stage
     - 200 µA
   * - Bias cell, with IREF
     - 20 µA
   * - Shaper
     - 17 µA
   * - Integrator
     - 0.7 µA

Most of the follower's current is the 0.9 mA of its regulating amplifier,
which keeps the input fast and its noise low.

Drawn core
----------

The follower and the shaper are drawn by the Magic scripts in ``layout/``.
The follower is 250 × 169 µm and the shaper 66 × 61 µm. In the clean-clone
run of ``signoff/divtail_core.toml`` both cells are DRC clean in Magic and
KLayout and match their schematics in LVS (84 devices and 7 ports for the
follower, 26 devices and 5 ports for the shaper). Extraction is capacitance
only and gives 3,808 fF of wiring in the follower and 335 fF in the shaper.
With the core extracted, the tail residue at N4 is 1.15 to 4.84 % over the
corners (row ``core_tail_residue``, worst at ss_cold).

.. image:: plots/layout.png

The drawn follower and shaper, rendered with KLayout from the GDS that ``make layout`` writes.

Running the benches
-------------------

You need the tools of the project's machine (ngspice, xschem, Magic, Netgen,
KLayout, the sky130A PDK under ``$PDK_ROOT``) and ``signoff``. To build the
netlists and the core's layout, and to run one bench at one corner while you
design, use:

.. code-block:: sh

   make netlist layout
   signoff sim signoff/divtail.toml delta --corner tt

The channel's benches are ``function``, ``delta``, ``noise``, ``tail``,
``linearity``, ``offset``, ``supply``, ``loops``, ``startup``, ``tcd``,
``psrr`` and ``charge``.
The core's own bench is ``core`` in ``signoff/divtail_core.toml``. To run
the whole sign-off of the core and the channel over every corner and every
mismatch sample, or the tests followed by the same sign-off, use:

.. code-block:: sh

   make signoff
   make test

Each run leaves its figures in ``build/signoff/NAME/spec/values.csv``. To
regenerate the results table from a run, name the run's folder and say
which run it was:

.. code-block:: sh

   make datasheet DATASHEET_RUN=build/signoff DATASHEET_TEXT='make signoff at commit HASH'

where HASH is the commit that was run. The script stops with an error at
any line of ``values.csv`` that it cannot read.

Running the model
-----------------

``model/divtail_channel.sv`` is H(s) as a real-number SystemVerilog model
for Icarus. Each section is the bilinear transform of its factor, stepped
every 50 ps, and VTCD low selects the single-pole shaper
Rm_off/(1 + s·τoff). The README gives its ports and parameters. The
sign-off runs it as bench ``model``, which fits the parameters on the
transistors at the corner, runs the model's delta and tail responses and
the transistors' delta response, and prints ``peak_error_pct``. To run it
at one corner, use:

.. code-block:: sh

   signoff sim signoff/divtail.toml model --corner tt

The run leaves the fitted parameters in ``model_params.txt`` in its folder.
In the clean-clone run the model's peak comes 3.5 to 5.5 ns before the
transistors' at every corner, although its amplitude agrees within 4.6 %. The gain stage and buffer
show a second pole near 2.5 ns, and the shaper's impedance departs from its
second-order form by up to 9 % between 3 and 10 MHz, and H(s) has no place
for either. Those two figures come from one run of the model bench's deck
at tt whose AC responses were written out and fitted once with numpy
outside the sign-off. That run and its fit are not committed. ``make model-check`` runs the model's own Icarus tests,
and ``make pileup`` records pile-up at rate on the model
(``doc/pileup.rst``).

.. image:: plots/pileup.png

Peak error and baseline shift against rate with cancellation on and off, from the model with the parameters that bench ``model`` fits at tt (``doc/pileup.rst``).
