# divtail

divtail is one analog readout channel for microstrip gas chambers, on SKY130 at 1.8 V. It is a current-mode preamplifier and shaper that cancels the detector's 200 ns ion tail inside its own transfer function. A regulated common-gate follower takes the detector current, and a shaper with a complex pole pair (gm3, gm4, C3, C4) and a zero at Rtc·C3 turns it into a short pulse whose tail is cancelled. A cascoded NMOS pair with a gain of 5 makes the signal differential and sets the rise of the pulse, and a class-A transconductance buffer of 1 mA/V drives two 1 kΩ ∥ 5 pF loads. A slow Gm-C integrator holds the output offset near zero.

```
            IREF ──► bias ──► IB_* (one bias current per block), VREF_IN

 detector          follower            shaper                 gain ×5, τg        buffer 1 mA/V
 Q/τt·e^(−t/τt) ─► IN ─► regulated ─► N4 (current in,  ─► INP          OUTP ─► INP   IOUTP ─► 1 kΩ ∥ 5 pF
 ∥ 5 pF             CG, τin 3 ns    voltage out): C4,     INN ◄─VCOMP  OUTN ─► INN   IOUTN ─► 1 kΩ ∥ 5 pF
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

The zero sits at C3·(R3 ∥ Rtc), not at Rtc·C3. Bench `loops` prints τtc, τs, Q, C4, g3 and gm4·Rtc as fitted on the channel at each corner. Tying VTCD to VSS turns gm4 off and ties X to the reference, so the shaper becomes R3/(1 + s·C4·R3).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | detector current, DC held at VREF_IN (about 0.55 V) |
| IOUTP, IOUTN | output | differential output current into 1 kΩ ∥ 5 pF to VSS each |
| IREF | input | 10 µA reference current pushed into the pin |
| VTCD | static input | VDD enables tail cancellation, VSS disables it |

## Results

All figures below come from the schematic (transistor-level ngspice, no layout extracted yet), from one `signoff run signoff/divtail.toml` over the corners tt, ss_cold, ss_hot and ff_cold, with 30 fixed-seed mismatch samples of the offset at tt, where the tool draws them. ENC figures are estimates from `.noise`. The worst corner is named.

| row | limit | worst | at | range over corners | status |
|---|---|---|---|---|---|
| delta gain | 15 to 30 mV/fC | 15.7 mV/fC | ss_hot | 15.7 to 24.5 | met |
| peaking time | 25 to 45 ns | 43.2 ns | ss_hot | 32.8 to 43.2 | met |
| ENC at 5 pF | at most 900 e | 913 e | ss_hot | 778 to 913 | missed |
| ENC stretch | at most 600 e | 913 e | ss_hot | 778 to 913 | missed (stretch) |
| ENC slope, 2 to 10 pF | at most 60 e/pF | 57.9 e/pF | ff_cold | 37.7 to 57.9 | met (stretch) |
| tail residue, 200 ns after peak | at most 15% | 6.5% | ss_hot | 1.2 to 6.5 | met |
| tail undershoot | under 10% | 7.2% | ss_hot | 0.1 to 7.2 | met |
| linearity, ±50,000 e | at most 2% | 2.18% | ss_hot | 0.56 to 2.18 | missed |
| output offset, 30 samples | at most 10 mV | 4.3 mV | tt | 0.03 to 4.3 | met |
| supply current | at most 2.0 mA | 1.43 mA | tt | | met |
| follower loop phase margin | at least 60° | 63° | ss_cold | 63 to 71 | met |
| gm3/gm4 loop phase margin | at least 60° | 70° | ss_cold | 70 to 72 | met |
| offset loop phase margin | at least 60° | 74° | ff_cold | 74 to 75 | met |
| offset loop time constant | at least 50 µs | 60.5 µs | ff_cold | 60.5 to 98.6 | met |
| start-up to within 5 mV | at most 2 ms | 1.01 ms | ss_cold | 0.72 to 1.01 | met |
| N4 level, VTCD at VDD and at VSS | 0.90 to 1.00 V | 0.903 V | ff_cold | 0.903 to 0.955 | met |
| gain with VTCD at VSS | at least 10 mV/fC | 16.8 mV/fC | ss_hot | 16.8 to 26.7 | met |
| input bias | about 20 µA | 4.95 µA | all | | missed, see below |
| model against transistors | within 5% | | | | model not built |

The follower is biased at 5 µA, not at the 20 µA that the specification names, because 20 µA through its degenerated sink and source would alone cost about 1,100 e against the 900 e limit. This conflict is declared in `doc/design_review.rst` and stays listed in `signoff/pending`. The noise bench also prints each block's share of the ENC. At ss_hot the follower gives 637 e, the shaper 292 e and the bias cell 102 e.

Not built yet, and listed in `signoff/pending`: the real-number model, the planted faults, the drawn and extracted core with its own configuration, and the block runs at the crossings of the specification's ranges.

## Using it

You need the tools of the project's machine: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 and `signoff`, the project's sign-off command, which is installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every row not yet met, with its best figure, and every part not yet built.

On a fresh machine, this command sets up and runs the main job, the channel's sign-off over every corner and the mismatch samples:

    make signoff

and this one sets up and runs the tests (the ENC estimator's pytest cases, then the whole sign-off):

    make test

While you design, run one bench at one corner:

    make netlist
    signoff sim signoff/divtail.toml delta --corner tt

## Files

| path | contents |
|---|---|
| `cells/` | the six leaf cells, xschem schematics |
| `spice/divtail_channel.spice` | the channel above the cells, with estimated wire loads |
| `benches/` | the channel's ngspice benches and their fixture |
| `benches/blocks/` | each block's own short bench, run outside sign-off |
| `divtail/enc.py` | the ENC estimator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
