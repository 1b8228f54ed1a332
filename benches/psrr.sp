divtail supply rejection
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
save v(IN) v(VDD) v(IOUTP) v(IOUTN)

* Measure the responses to 1 V on VDD
alter VDD acmag=1
ac dec 40 10k 100meg
let in_ratio_db = db(v(IN) / v(VDD))
let out_ratio_db = db((v(IOUTP) - v(IOUTN)) / v(VDD))
meas ac in_vdd_db max in_ratio_db from=100k to=20meg
meas ac out_vdd_db max out_ratio_db from=100k to=20meg

* Step VDD by 1 mV after the delta pulse has settled
* Write the breakpoints in exponent form, because alter misreads scale suffixes
* such as 1u inside a vector.
op
let vdd_low = v(VDD)
let vdd_high = vdd_low + 1e-3
alter @VDD[pwl] = [ 0 $&vdd_low 1.2e-6 $&vdd_low 1.201e-6 $&vdd_high ]
tran 0.1n 2.7u 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)

* Take the gain of the delta charge
meas tran delta_base find vdiff at=290n
meas tran delta_top max vdiff from=300n to=1.1u
let volts_per_e = (delta_top - delta_base) / 25000

* Refer the step's largest excursion to the input
meas tran step_base find vdiff at=1.19u
let step_excursion = abs(vdiff - step_base)
meas tran step_peak max step_excursion from=1.2u to=2.7u
let step_charge_e = step_peak / volts_per_e
print step_charge_e
.endc
.end
