* divtail detector

* Detector pulse
* A double exponential with the given rise keeps the charge exact: Q = I0*(taut - trise).
.param cdet=5p trise=0.1n tstart=300n

* Detector capacitance
Cdet IN 0 {cdet}
