# divtail

divtail is one analog readout channel for microstrip gas chambers, on SKY130 at 1.8 V. It is a current-mode preamplifier and shaper that cancels the detector's 200 ns ion tail inside its own transfer function. A regulated common-gate follower takes the detector current, and a shaper with a complex pole pair (gm3, gm4, C3, C4) and a zero at Rtc·C3 turns it into a short pulse whose tail is cancelled. A cascoded NMOS pair with a gain of 5 makes the signal differential and sets the rise of the pulse, and a class-A transconductance buffer of 1 mA/V drives two 1 kΩ ∥ 5 pF loads. A slow Gm-C integrator holds the output offset near zero.

```
            IREF ──► bias ──► IB_* (one bias current per block), VREF_IN

 detector          follower            shaper                 gain ×5, τg        buffer 1 mA/V
 Q/τt·e^(−t/τt) ─► IN ─► regulated ─► N4 (current in,  ─► INP          OUTP ─► INP   IOUTP ─► 1 kΩ ∥ 5 pF
 ∥ 5 pF             CG, τin 2 ns    voltage out): C4,     INN ◄─VCOMP  OUTN ─► INN   IOUTN ─► 1 kΩ ∥ 5 pF
                                    gm3, Rtc∥C3, gm4        ▲               │
                                    VTCD disables the zero  └── integrator ◄┘  (senses OUTP−OUTN)
```

With tail cancellation on, the transimpedance from the detector current to the differential output is

    H(s) = A·Rm·(1 + s·τtc) / ((1 + s·τin)·(1 + s·τs/Q + s²·τs²)·(1 + s·τg)·(1 + s·τL))

where A is 5, τin is the follower's input time constant, τg is the gain stage's pole and τL is the load's own 5 ns. The shaper is the network of the MICA paper (Enz, Krummenacher and Bellazzini, "MICA: a multichannel integrated charge amplifier for the read-out of multielectrode detectors", section 2.2) with one difference: gm3 is a poly resistor R3 = 1/g3 from N4 to X, so it loads X. With C4 at N4, C3 and Rtc = 1/gtc from X to the reference, and gm4 sensing N4 and pulling its current out of X, the shaper's transimpedance from the follower's current to N4 is

    Z(s) = (g3 + gtc + s·C3) / (g3·(gtc + gm4) + s·(C4·(g3 + gtc) + C3·g3) + s²·C3·C4)

so that

    Rm  = (1 + Rtc/R3) / (g3·(1 + gm4·Rtc))
    τtc = C3·(R3 ∥ Rtc)
    τs² = C3·C4 / (g3·(gtc + gm4))
    τs/Q = (C4·(g3 + gtc) + C3·g3) / (g3·(gtc + gm4))

These equations hold with VR, Rtc's far end and the gm4 pair's reference, as an AC ground. In the built shaper VR is held by CVR (about 2 pF) and a diode-connected bias, which is not an AC ground near the zero, so the fitted τtc is 211 ns at tt where C3·(R3 ∥ Rtc) gives about 145 ns, and it hardly follows Rtc (`doc/failures/shaper-zero-vr-node.rst`). The tail rows are met with it, and the model takes τtc as fitted. Bench `loops` prints τtc, τs, Q, C4, g3 and gm4·Rtc as fitted on the channel at each corner. Tying VTCD to VSS turns gm4 off and ties X to the reference, so the shaper becomes R3/(1 + s·C4·R3).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | detector current, DC held at VREF_IN (about 0.57 V) within 10 mV |
| IOUTP, IOUTN | output | differential output current into 1 kΩ ∥ 5 pF to VSS each |
| IREF | input | 10 µA reference current pushed into the pin |
| VTCD | static input | VDD enables tail cancellation, VSS disables it |

## Results

The figures below come from one run of `make test` on a clean clone at commit 7abe33c (`signoff run` of `signoff/divtail.toml` over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot). The drawn core, divtail_follower and divtail_shaper, is simulated from its extracted layout (capacitance only), and the other four cells from their schematics with estimated wire loads. The offset rows take 30 fixed-seed mismatch samples at tt, and the rows on N4 and on IN with samples take 30 at each corner. ENC figures are estimates from `.noise`. The two model rows come from the real-number model, with its parameters fitted by bench `model` on the same netlists at the same corner. The worst corner is named. `doc/datasheet.rst` gives every row at each corner.

| row | limit | worst | at | range | status |
|---|---|---|---|---|---|
| bipolar function, smaller signed peak of ±25,000 e | at least 10 mV/fC | 16.99 mV/fC | ss_hot | 16.99 to 25.82 | met |
| delta gain | 15 to 30 mV/fC | 16.99 mV/fC | ss_hot | 16.99 to 25.82 | met |
| peaking time | 25 to 45 ns | 41.6 ns | ss_hot | 32.1 to 41.6 | met |
| ENC at 5 pF | at most 900 e | 837 e | ff_hot | 669 to 837 | met, extracted core |
| ENC aim, 5 % inside the limit | at most 855 e | 837 e | ff_hot | 669 to 837 | met, extracted core |
| ENC stretch | at most 600 e | 837 e | ff_hot | 669 to 837 | missed (stretch) |
| ENC slope, 2 to 10 pF | at most 60 e/pF | 48.5 e/pF | ff_hot | 26.1 to 48.5 | met (stretch) |
| tail residue, 200 ns after peak | at most 15 % | 4.84 % | ss_cold | 1.06 to 4.84 | met |
| tail undershoot | under 10 % | 5.81 % | ss_hot | 0.08 to 5.81 | met |
| linearity, ±50,000 e: deviation from the least-squares straight line with offset through the eight charges, as a fraction of the largest peak | at most 2 % | 1.88 % | ss_hot | 0.60 to 1.88 | met |
| output offset, 30 samples | at most 10 mV | 3.23 mV | tt | 0.07 to 3.23 | met |
| supply current | at most 2.0 mA | 1.766 mA | tt | | met |
| follower loop phase margin | at least 60° | 64.5° | ss_cold | 64.5 to 83.4 | met |
| gm3/gm4 loop phase margin | at least 60° | 70.3° | ff_cold | 70.3 to 74.7 | met |
| offset loop phase margin | at least 60° | 73.8° | ff_hot | 73.8 to 74.9 | met |
| offset loop time constant | at least 50 µs | 60.8 µs | ff_cold | 60.8 to 99.4 | met |
| start-up: output within 5 mV of zero | at most 2 ms | 1.04 ms | ss_cold | 0.75 to 1.04 | met |
| start-up: delta gain 2 ms after the ramp, 10,000 e | 15 to 30 mV/fC | 17.17 mV/fC | ss_hot | 17.17 to 25.93 | met |
| start-up: peaking time of the same charge | 25 to 45 ns | 41.5 ns | ss_hot | 31.9 to 41.5 | met |
| IN less VREF_IN, 30 samples at each corner | −10 to +10 mV | −7.23 mV | ff_hot | −7.23 to +2.17 | met |
| N4 level, 30 samples at each corner | 0.90 to 1.00 V | 0.912 V | ff_hot | 0.912 to 0.984 | met |
| N4 level with VTCD at VSS | 0.90 to 1.00 V | 0.982 V | ss_hot | 0.921 to 0.982 | met |
| N4 level with VTCD at VSS, 30 samples at each corner | 0.90 to 1.00 V | 0.997 V | ss_hot | 0.906 to 0.997 | met |
| gain with VTCD at VSS | at least 10 mV/fC | 17.8 mV/fC | ss_hot | 17.8 to 28.0 | met |
| detector charge into a bare 5 pF at the benches' steps | within 0.5 % | 0.25 % | tt | | met |
| IN's response to VDD, 100 kHz to 20 MHz | at most −20 dB | −0.28 dB | ss_cold | −0.46 to −0.28 | out of reach, printed as unmet |
| input bias | about 20 µA | 3.99 µA | ss_cold | 3.99 to 4.05 | out of reach, printed as unmet |
| model against transistors, delta peak | at most 5 % | 4.60 % | ff_hot | 2.26 to 4.60 | met, model |
| model's tail residue, 200 ns after peak | at most 15 % | 4.77 % | ff_cold | 0.59 to 4.77 | met, model |

The start-up bench ramps VDD, IREF and VTCD together from zero in 10 µs, starting from the operating point at zero supply, and sends a 10,000 e delta charge 2 ms after the ramp starts. Besides the output's settling, it gives the channel's gain and peaking time for that charge, which match those of bench `delta` from the DC operating point within 1.1 % and 0.2 ns, and IN's distance from VREF_IN just before it: −1.5 to −2.2 mV over the five corners, IN's own operating point. The ramp time is the bench's parameter `tramp`; on the schematic netlists, `signoff sim signoff/divtail.toml startup --schematic --corner CORNER --at tramp=1u,1m` gives the same gain and peaking at every corner and settles the output within 1.79 ms.

The core's own configuration, `signoff/divtail_core.toml`, passes: both cells are DRC clean in Magic and KLayout, match their schematics in LVS, and the tail residue at N4 with the drawn core is at most 4.84 % (ss_cold). The follower is 250 × 169 µm and the shaper 66 × 61 µm. In the clean-clone run `signoff/divtail_core.toml` took 44 s and `signoff/divtail.toml` 1,082 s.

### Follower

The follower runs at 4 µA, not at the 20 µA that the specification names, because the 900 e limit binds. Three attempts at 20 µA gave 1,496 to 1,957 e rms at ss_hot (`doc/failures/follower-input-bias-20ua.rst`), and row input_bias carries them as its out-of-reach records.

Its regulating amplifier holds IN at VREF_IN by construction. The input devices MINA and MINB have their sources on VDD and their gate G1 is coupled to IN by CCPL. GATE is loaded by RL and the degenerated sink MLS, which takes a fixed 40:1 copy of the replica's current through MPLSR, the diode MLSR and RSR (40 units of RS). A servo compares IN with the filtered VREF_IN and drives its output current into G1, so that it holds IN at VREF_IN through CCPL's own charge, and MSU lifts G1 at power-up while the amplifier is railed. There is one DC loop and no level that rests on a slow balance (`doc/failures/follower-start-up.rst`). `doc/records/follower-margins.txt` (`make margins`, schematic) gives every follower device's saturation margin at every corner and over 30 samples: the smallest is 63.6 mV, and MSU, which is off at the operating point, is marked apart.

Because the input devices are referred to VDD, IN follows the supply (row in_supply_rejection). A local rail from a native follower and a PMOS pair with a VSS-referred second gate were tried and reached −16.9 to −22.3 dB, but each cost 954 to 1,021 e at tt, so the row is kept as out of reach with three records (`doc/records/supply-rejection-1.txt` to `-3.txt`). Bench `psrr` prints, as information, the differential output's response to VDD and the equivalent input charge of a 1 mV step on VDD; in the clean-clone run, core extracted, they are 43 to 47 dB from 100 kHz to 20 MHz and 31,400 to 32,600 e.

The noise bench prints each block's share of the ENC, summed over every device. In the clean-clone run at ff_hot, core extracted, the follower gives 758 e, the shaper 299 e, the gain stage 127 e and the bias cell 122 e. The other open points are in `signoff/pending`: the planted Rtc fault, which neither the tail residue nor the model's tail residue catches because halving Rtc hardly moves the zero (`doc/failures/shaper-rtc-fault-residue.rst`), and the parts that the shaper's and the model's second passes take. `doc/decisions.rst` gives the decisions behind these numbers.

At tt, bench `loops` fits τin = 2.56 ns, τs = 36.2 ns, Q = 0.53, τtc = 211 ns, g3 = 3.64 µS and gm4·Rtc = 2.37, with 76.4 fF in all at N4 (core extracted, same run).

## Using it

You need the tools of the project's machine: ngspice, xschem, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 and `signoff`, the project's sign-off command, which is installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every row not yet met, with its best figure, and every part not yet built.

On a fresh machine, this command sets up and runs the main job, the sign-off of the drawn core and of the whole channel over every corner and the mismatch samples, and prints how long each took:

    make signoff

and this one sets up and runs the tests (the model's Icarus checks, the ENC estimator's pytest cases, then the same sign-off):

    make test

While you design, run one bench at one corner:

    make netlist layout
    signoff sim signoff/divtail.toml delta --corner tt

`make crossings` runs each block's own bench and the channel's noise bench at the crossings of the specification's ranges and writes `doc/crossings.rst`. `make margins` runs the channel's operating point on the schematic at every corner with 30 fixed-seed mismatch samples and writes every follower device's saturation margin to `doc/records/follower-margins.txt`. Neither is part of the tests.

`make plots` draws the datasheet's plots into `doc/plots/` from the run folders that the last `make signoff` left under `build/signoff/divtail/spec`, and renders the drawn core from `build/layout/` with `$PYTHON_EXE`, which must have the klayout module. To plot `signoff sim` runs instead, set `PLOT_RUNS` to their `spec` folders (the first folder that holds a bench's corner is used). `make datasheet` writes the datasheet's two generated tables from a finished sign-off run (`DATASHEET_RUN`, named by `DATASHEET_TEXT`). None of these is part of the tests.

## Real-number model

`model/divtail_channel.sv` is the channel's transfer function H(s) as a SystemVerilog real-number model for Icarus (`iverilog -g2012`). Each section (the follower pole, the shaper, the gain pole and the load pole) is a difference equation from the bilinear transform, stepped every `DT_S` seconds (50 ps by default). The transform treats real and complex shaper poles alike. With VTCD low the shaper is the single pole A·Rm_off/(1 + s·τoff).

| port | direction | function |
|---|---|---|
| `rst_n` | input | asynchronous reset, active low. The output and every state are zero while it is not high |
| `vtcd` | input | 1 enables tail cancellation. An unknown level makes the output NaN until the next reset |
| `iin_a` | input, real | detector current in A, positive into IN |
| `vout_v` | output, real | differential output in V |

The parameters are real and in SI units: `A`, `RM_OHM`, `TAU_IN_S`, `TAU_S_S`, `Q`, `TAU_TC_S`, `TAU_G_S`, `TAU_L_S`, `RM_OFF_OHM`, `TAU_OFF_S` and `DT_S`. The pulse bench `benches/model_tb.sv` takes them too, with the pulse's `CHARGE_E`, `TAU_T_S`, `T_RISE_S`, `T_START_S`, `T_STOP_S` and `VTCD`, and prints `peak_v`, `peaking_ns`, `residue_pct` and `undershoot_pct`. A negative `CHARGE_E` is measured in its own direction, so its `peak_v` is negative. The bench exits with `$fatal` when the output never moves or a figure can't be measured before `T_STOP_S`:

    mkdir -p build
    iverilog -g2012 -I benches -o build/model_tb.vvp -P model_tb.RM_OHM=78.8e3 -P model_tb.TAU_T_S=200e-9 \
        model/divtail_channel.sv benches/model_tb.sv
    vvp -n build/model_tb.vvp

Bench `model` of the sign-off fits the parameters on the transistors at each corner (core extracted), writes them to `model_params.txt` in its run folder, and runs the model's delta and tail responses beside the transistors' delta response. Its `peak_error_pct` is row model_agreement. In the clean-clone run the model's amplitude agrees within 4.6 %, but its peak comes 3.5 to 5.5 ns before the transistors', because the gain stage's second pole and the shaper's departure from its second-order form have no place in H(s) (`doc/datasheet.rst`).

`make model-check` compares the model's step response with its closed form for real shaper poles, complex ones and cancellation off, and runs its reset test. `make pileup` runs bench `model` at tt for the parameters, runs the model on Poisson pulse trains from 10 kHz to 10 MHz, and writes `doc/pileup.rst` and its plot. It is not part of the tests.

## Files

| path | contents |
|---|---|
| `cells/` | the six leaf cells, xschem schematics |
| `layout/` | the Magic scripts that draw the follower and the shaper, and their shared drawing primitives |
| `spice/divtail_channel.spice` | the channel above the cells, with estimated wire loads |
| `benches/` | the channel's ngspice benches (the supply-rejection bench `psrr` among them), their fixture and the loop bench's script, and the model's pulse and pile-up benches |
| `model/` | the real-number model |
| `benches/blocks/` | each block's own short bench, run outside sign-off |
| `divtail/enc.py` | the ENC estimator |
| `scripts/` | the crossing runs, the follower's margin record, the sorted-netlist comparison, the shaper-zero runs, the pile-up runs, the datasheet's results table and its plots, and the run pool and kit headers that they share |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | the estimator's pytest cases, the model's Icarus checks and the planted faults |
| `doc/` | the datasheet and its plots (`doc/plots/`), the pile-up records, the design review, the design decisions, the crossing table, the notes on design failures, the records of the 20 µA and supply-rejection attempts, and the follower's margin record |
