divtail start-up
.include spice/divtail_channel.spice

* Supply and reference ramp together from zero
VDD VDD 0 PWL(0 0 10u 0 20u {vdd})
IREF VDD IREF PWL(0 0 10u 0 20u 10u)
VTCD VTCD 0 PWL(0 0 10u 0 20u {vdd})
Cdet IN 0 5p
RLP IOUTP 0 1k
CLP IOUTP 0 5p
RLN IOUTN 0 1k
CLN IOUTN 0 5p
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(IOUTP) v(IOUTN)
tran 1u 2.5m
let vabs = abs(v(IOUTP) - v(IOUTN))
meas tran vfinal find vabs at=2.5m
meas tran vworst max vabs from=10u to=2.5m

* Time from the start of the ramp until |vdiff| stays within 5 mV of zero
if vfinal > 5m
  let settle_us = 1e6
  echo "output still outside 5 mV at the end of the run"
else
  if vworst > 5m
    meas tran tlast when vabs=5m cross=last
    let settle_us = (tlast - 10u) * 1e6
  else
    let settle_us = 0
  end
end
print settle_us vfinal
.endc
.end
