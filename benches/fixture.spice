* divtail bench fixture

* Detector pulse
* A double exponential with the given rise keeps the charge exact: Q = I0*(taut - trise).
.param cdet=5p trise=0.1n tstart=300n


* Supply, reference and pin
VDD VDD 0 {vdd}
IREF VDD IREF 10u
VTCD VTCD 0 {vdd}

* Detector
Cdet IN 0 {cdet}

* Board loads
RLP IOUTP 0 1k
CLP IOUTP 0 5p
RLN IOUTN 0 1k
CLN IOUTN 0 5p
