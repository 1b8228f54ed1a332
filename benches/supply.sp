divtail supply current
.include spice/divtail_channel.spice
.include benches/fixture.spice

XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
* Input bias through the follower's common-gate device
* The device name holds on the schematic netlist only.
op
let input_bias_ua = 1e6 * @m.xdut.xcore.xfollower.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
print input_bias_ua

* Idle supply current
save i(VDD)
tran 1n 2u
meas tran iavg avg i(VDD) from=1u to=2u
let idd_ma = -1000 * iavg
print idd_ma
.endc
.end
