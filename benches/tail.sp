divtail ion tail cancellation
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=250000 taut=200n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
set wr_singlescale
set wr_vecnames
save v(IOUTP) v(IOUTN)

* Tail with cancellation on
tran 0.2n 2.3u 0 0.5n
let vdiff = v(IOUTP) - v(IOUTN)
meas tran base find vdiff at=290n
let vout = vdiff - base
wrdata tail_on.dat vout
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

* Same tail with VTCD at VSS
* Give every figure of this run its own name, so that a failed measure can't read the first run's value.
alter VTCD dc=0
tran 0.2n 2.3u 0 0.5n
let vdiff_off = v(IOUTP) - v(IOUTN)
meas tran base_off find vdiff_off at=290n
let vout_off = vdiff_off - base_off
wrdata tail_off.dat vout_off
meas tran vpeak_off max vout_off from=300n to=1u
let level_off = 0.999 * vpeak_off
meas tran trise_off when vout_off=$&level_off rise=1 from=300n
meas tran tfall_off when vout_off=$&level_off fall=1 from=300n
let tpeak_off = (trise_off + tfall_off) / 2
let tlate_off = tpeak_off + 200n
meas tran vlate_off find vout_off at=$&tlate_off
let residue_off_pct = 100 * abs(vlate_off) / vpeak_off
print vpeak_off residue_off_pct
.endc
.end
