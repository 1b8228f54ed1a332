divtail ion tail cancellation
.include spice/divtail_channel.spice
.include benches/fixture.spice
.param qe=250000 taut=200n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(IOUTP) v(IOUTN)
tran 0.2n 2.3u 0 0.5n
let vdiff = v(IOUTP) - v(IOUTN)
meas tran base find vdiff at=290n
let vout = vdiff - base
meas tran vpeak max vout from=300n to=1u
let level = 0.999 * vpeak
meas tran trise when vout=$&level rise=1 from=300n
meas tran tfall when vout=$&level fall=1 from=300n
let tpeak = (trise + tfall) / 2
let tlate = tpeak + 200n
meas tran vlate find vout at=$&tlate
meas tran vlow min vout from=$&tpeak to=2.3u
let residue_pct = 100 * abs(vlate) / vpeak
let undershoot_pct = 0
if vlow < 0
  let undershoot_pct = -100 * vlow / vpeak
end
print vpeak residue_pct undershoot_pct
.endc
.end
