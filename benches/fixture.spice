* divtail bench fixture

* Supply, reference and pin
VDD VDD 0 {vdd}
IREF VDD IREF 10u
VTCD VTCD 0 {vdd}

* Board loads
RLP IOUTP 0 1k
CLP IOUTP 0 5p
RLN IOUTN 0 1k
CLN IOUTN 0 5p
