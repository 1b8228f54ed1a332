divtail linearity
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param taut=2n period=1.5u
.param coulomb_per_e=1.602176634e-19

* One delta charge per period, -50,000 e to +50,000 e
I1 0 IN EXP(0 {-50000*coulomb_per_e/(taut-trise)} {tstart} {trise} {tstart} {taut})
I2 0 IN EXP(0 {-35000*coulomb_per_e/(taut-trise)} {tstart+1*period} {trise} {tstart+1*period} {taut})
I3 0 IN EXP(0 {-20000*coulomb_per_e/(taut-trise)} {tstart+2*period} {trise} {tstart+2*period} {taut})
I4 0 IN EXP(0 {-5000*coulomb_per_e/(taut-trise)} {tstart+3*period} {trise} {tstart+3*period} {taut})
I5 0 IN EXP(0 {5000*coulomb_per_e/(taut-trise)} {tstart+4*period} {trise} {tstart+4*period} {taut})
I6 0 IN EXP(0 {20000*coulomb_per_e/(taut-trise)} {tstart+5*period} {trise} {tstart+5*period} {taut})
I7 0 IN EXP(0 {35000*coulomb_per_e/(taut-trise)} {tstart+6*period} {trise} {tstart+6*period} {taut})
I8 0 IN EXP(0 {50000*coulomb_per_e/(taut-trise)} {tstart+7*period} {trise} {tstart+7*period} {taut})

* Edges of the eight pulses
Xedge1 0 detector_edge start={tstart}
Xedge2 0 detector_edge start={tstart+1*period}
Xedge3 0 detector_edge start={tstart+2*period}
Xedge4 0 detector_edge start={tstart+3*period}
Xedge5 0 detector_edge start={tstart+4*period}
Xedge6 0 detector_edge start={tstart+5*period}
Xedge7 0 detector_edge start={tstart+6*period}
Xedge8 0 detector_edge start={tstart+7*period}

XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(IOUTP) v(IOUTN)
tran 0.1n 12.3u 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)
let charges = vector(8)
compose charges values (-50000) (-35000) (-20000) (-5000) 5000 20000 35000 50000
let peaks = vector(8)
let index = 0

* Signed peak after each charge, from the baseline before it
while index < 8
  let start = 300n + index * 1.5u
  let before = start - 10n
  let stop = start + 400n
  meas tran base find vdiff at=$&before
  if charges[index] > 0
    meas tran top max vdiff from=$&start to=$&stop
  else
    meas tran top min vdiff from=$&start to=$&stop
  end
  let peaks[index] = top - base
  let index = index + 1
end
echo "peaks $&peaks"

* Least-squares line and worst deviation
let mx = mean(charges)
let my = mean(peaks)
let slope = mean((charges - mx) * (peaks - my)) / mean((charges - mx) * (charges - mx))
let offset = my - slope * mx
let deviation = abs(peaks - (slope * charges + offset))
let error_pct = 100 * vecmax(deviation) / vecmax(abs(peaks))
let gain_mv_per_fc = slope * 1000 / 1.602176634e-4
print gain_mv_per_fc error_pct
.endc
.end
