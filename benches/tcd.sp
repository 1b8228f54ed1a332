divtail tail cancellation disabled
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
* N4 and the input level with cancellation on
op
let n4_v = v(xdut.n4)
let in_level_mv = 1000 * (v(IN) - v(xdut.xcore.vref_in))
print n4_v in_level_mv
set n4_on = "$&n4_v"

* Operating point and delta pulse with VTCD at VSS
alter VTCD dc=0
op
let n4_off = v(xdut.n4)
let offset_mv = 1000 * abs(v(IOUTP) - v(IOUTN))
print n4_off offset_mv
set n4_off_v = "$&n4_off"
tran 0.1n 700n 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)
meas tran base find vdiff at=290n
meas tran top max vdiff from=300n to=700n
let gain_mv_per_fc = (top - base) * 1000 / (25000 * 1.602176634e-4)
let n4_shift_mv = 1000 * abs($n4_off_v - $n4_on)
print n4_shift_mv gain_mv_per_fc
.endc
.end
