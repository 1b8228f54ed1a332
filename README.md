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

where Rm, τs, Q and τtc follow the exact forms of the MICA paper (Enz, Krummenacher and Bellazzini, "MICA: a multichannel integrated charge amplifier for the read-out of multielectrode detectors", section 2.2, equations 1 to 7). A is 5, τg is the gain stage's pole and τL is the load's own 5 ns. Tying VTCD to VSS removes the zero and the gm4 loop.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | detector current, DC held at VREF_IN (about 0.55 V) |
| IOUTP, IOUTN | output | differential output current into 1 kΩ ∥ 5 pF to VSS each |
| IREF | input | 10 µA reference current pushed into the pin |
| VTCD | static input | VDD enables tail cancellation, VSS disables it |

## Results

RESULTS_TABLE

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
