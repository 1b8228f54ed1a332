* divtail detector

* Detector pulse
* A double exponential with the given rise keeps the charge exact: Q = I0*(taut - trise).
.param cdet=5p trise=0.1n tstart=300n

* Detector capacitance
Cdet IN 0 {cdet}

* Time points through a pulse's rise
* The benches' maximum step would stride the 0.1 ns rise and lose about 2 %
* of the charge, so every pulse source gets one of these at its start, which
* puts a breakpoint every trise/4 through its first nanosecond.
.subckt detector_edge VSS params: start=0
Vedge edge VSS PULSE(0 1 {start} {trise/4} {trise/4} {trise/4} {3*trise/4} 14)
Redge edge VSS 1meg
.ends
