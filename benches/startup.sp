divtail start-up
.include spice/divtail_channel.spice
.include benches/detector.spice
.param qe=10000 taut=2n tcharge=2.01m tramp=10u
.param qcoul={qe*1.602176634e-19}

* Supply and reference ramp together from zero
VDD VDD 0 PWL(0 0 10u 0 {10u+tramp} {vdd})
IREF VDD IREF PWL(0 0 10u 0 {10u+tramp} 10u)
VTCD VTCD 0 PWL(0 0 10u 0 {10u+tramp} {vdd})
RLP IOUTP 0 1k
CLP IOUTP 0 5p
RLN IOUTN 0 1k
CLN IOUTN 0 5p
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

* Delta charge 2 ms after the ramp starts
Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tcharge} {trise} {tcharge} {taut})
Xedge 0 detector_edge start={tcharge}

* Put a breakpoint every 0.25 ns through the pulse's first 150 ns
Vpulse_steps steps 0 PULSE(0 1 {tcharge} 0.25n 0.25n 0.25n 0.75n 200)
Rpulse_steps steps 0 1meg

.control
save v(IOUTP) v(IOUTN) v(IN) v(xdut.xcore.vref_in)
tran 1u 2.0102m
let vdiff = v(IOUTP) - v(IOUTN)
let vabs = abs(vdiff)
meas tran vfinal find vabs at=2.005m
meas tran vworst max vabs from=10u to=2.005m

* Time from the start of the ramp until |vdiff| stays within 5 mV of zero
if vfinal > 5m
  let settle_us = 1e6
  echo "output still outside 5 mV before the charge"
else
  if vworst > 5m
    meas tran tlast when vabs=5m cross=last from=10u to=2.005m
    let settle_us = (tlast - 10u) * 1e6
  else
    let settle_us = 0
  end
end

* IN against VREF_IN just before the charge
let in_error = v(IN) - v(xdut.xcore.vref_in)
meas tran in_before find in_error at=2.009m
let in_start_mv = 1000 * in_before

* Delta response after the ramp
meas tran base find vdiff at=2.009m
let vout = vdiff - base
meas tran vpeak max vout from=2.01m to=2.0102m
let level = 0.999 * vpeak
* Take the crossings from the charge's start, since absolute times near 2 ms
* keep only seven digits
meas tran t_rise trig at=2.01m targ vout val=$&level rise=1 td=2.01m
meas tran t_fall trig at=2.01m targ vout val=$&level fall=1 td=2.01m
let gain_mv_per_fc = vpeak * 1000 / (10000 * 1.602176634e-4)
let peaking_ns = (t_rise + t_fall) / 2 * 1e9
print settle_us vfinal in_start_mv gain_mv_per_fc peaking_ns
.endc
.end
