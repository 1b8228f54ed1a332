divtail bipolar function
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

* Positive then negative charge
Ipos 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge_pos 0 detector_edge start={tstart}
Ineg IN 0 EXP(0 {qcoul/(taut-trise)} {tstart+2u} {trise} {tstart+2u} {taut})
Xedge_neg 0 detector_edge start={tstart+2u}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(IOUTP) v(IOUTN)
tran 0.1n 2.7u 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)
let qfc = 25000 * 1.602176634e-4

* Signed peaks from the baseline before each pulse
meas tran base_pos find vdiff at=290n
meas tran top_pos max vdiff from=300n to=700n
meas tran base_neg find vdiff at=2.29u
meas tran top_neg min vdiff from=2.3u to=2.7u
let gain_pos = (top_pos - base_pos) * 1000 / qfc
let gain_neg = (base_neg - top_neg) * 1000 / qfc
let bipolar_gain_mv_per_fc = gain_pos
if gain_neg < gain_pos
  let bipolar_gain_mv_per_fc = gain_neg
end
print gain_pos gain_neg bipolar_gain_mv_per_fc
.endc
.end
