divtail output offset
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice

XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
op
let diff_mv = 1000 * abs(v(IOUTP) - v(IOUTN))
let ioutp_v = v(IOUTP)
let ioutn_v = v(IOUTN)
print diff_mv ioutp_v ioutn_v
.endc
.end
