divtail supply current
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice

XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
* Idle supply current
save i(VDD)
tran 1n 2u
meas tran iavg avg i(VDD) from=1u to=2u
let idd_ma = -1000 * iavg
print idd_ma
.endc
.end
