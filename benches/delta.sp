divtail delta response
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
set wr_singlescale
set wr_vecnames
save v(IOUTP) v(IOUTN)
tran 0.1n 700n 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)
meas tran base find vdiff at=290n
let vout = vdiff - base
wrdata delta.dat vout
meas tran vpeak max vout from=300n to=700n
let level = 0.999 * vpeak
meas tran trise when vout=$&level rise=1 from=300n
meas tran tfall when vout=$&level fall=1 from=300n
let tpeak = (trise + tfall) / 2
let qfc = 25000 * 1.602176634e-4
let gain_mv_per_fc = vpeak * 1000 / qfc
let peaking_ns = (tpeak - 300n) * 1e9
print gain_mv_per_fc peaking_ns
.endc
.end
