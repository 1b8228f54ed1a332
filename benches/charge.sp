divtail detector charge
.include benches/detector.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}

* Give the bare detector a DC path
* 1 GOhm on 5 pF loses under 0.01 % of the charge in the 100 ns after the pulse.
Rdc IN 0 1G

.control
save v(IN)

* Charge error at the pulse benches' step and at the core bench's
tran 0.1n 700n 0 0.25n
meas tran v_fine find v(IN) at=400n
let error_fine_pct = 100 * abs(v_fine * 5p / (25000 * 1.602176634e-19) - 1)
set error_fine = "$&error_fine_pct"
tran 0.2n 700n 0 0.5n
meas tran v_coarse find v(IN) at=400n
let error_coarse_pct = 100 * abs(v_coarse * 5p / (25000 * 1.602176634e-19) - 1)

* Worst of the two, as a magnitude
let error_fine_pct = $error_fine
let error_pct = error_coarse_pct
if error_fine_pct > error_coarse_pct
  let error_pct = error_fine_pct
end
print error_fine_pct error_coarse_pct error_pct
.endc
.end
