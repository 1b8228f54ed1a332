divtail core tail residue at N4
.include build/cells/divtail_bias.spice
.include build/cells/divtail_gain.spice
.include build/cells/divtail_integrator.spice
.include build/cells/divtail_buffer.spice
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=200n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(xdut.n4)
tran 0.2n 2.3u 0 0.5n

* Residue at N4, 200 ns after its own peak
let vn4 = v(xdut.n4)
meas tran base find vn4 at=290n
let vsig = vn4 - base
meas tran vpeak max vsig from=300n to=1u
let level = 0.999 * vpeak
meas tran trise when vsig=$&level rise=1 from=300n
meas tran tfall when vsig=$&level fall=1 from=300n
let tpeak = (trise + tfall) / 2
let tlate = tpeak + 200n
meas tran vlate find vsig at=$&tlate
let residue_pct = 100 * abs(vlate) / vpeak
let peak_mv = 1000 * vpeak
print peak_mv residue_pct
.endc
.end
