divtail_buffer block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/cells/divtail_buffer.spice
.option num_threads=1
.temp 27

* Bias the cells and drive the inputs at 0.9 V common mode
.param supply=1.8
VDD vdd 0 {supply}
VDD1 vdd1 0 {supply}
IBIAS ib 0 10u
VCM cm 0 0.9
VD d 0 dc 0 ac 1
EP inp cm d 0 0.5
EN inn cm d 0 -0.5

* Give the cell under test its own input sources and sense its pin currents into the board load
EP1 inp1 cm d 0 0.5
EN1 inn1 cm d 0 -0.5
X1 vdd1 0 inp1 inn1 ioutp ioutn ib divtail_buffer
VSENSEP ioutp loadp 0
VSENSEN ioutn loadn 0
RLOADP loadp 0 1k
CLOADP loadp 0 5p
RLOADN loadn 0 1k
CLOADN loadn 0 5p

* Add copies for the mismatch samples
X2 vdd 0 inp inn p2 n2 ib2 divtail_buffer
IB2 ib2 0 10u
VSP2 p2 lp2 0
VSN2 n2 ln2 0
RLP2 lp2 0 1k
RLN2 ln2 0 1k
X3 vdd 0 inp inn p3 n3 ib3 divtail_buffer
IB3 ib3 0 10u
VSP3 p3 lp3 0
VSN3 n3 ln3 0
RLP3 lp3 0 1k
RLN3 ln3 0 1k
X4 vdd 0 inp inn p4 n4 ib4 divtail_buffer
IB4 ib4 0 10u
VSP4 p4 lp4 0
VSN4 n4 ln4 0
RLP4 lp4 0 1k
RLN4 ln4 0 1k
X5 vdd 0 inp inn p5 n5 ib5 divtail_buffer
IB5 ib5 0 10u
VSP5 p5 lp5 0
VSN5 n5 ln5 0
RLP5 lp5 0 1k
RLN5 ln5 0 1k
X6 vdd 0 inp inn p6 n6 ib6 divtail_buffer
IB6 ib6 0 10u
VSP6 p6 lp6 0
VSN6 n6 ln6 0
RLP6 lp6 0 1k
RLN6 ln6 0 1k
X7 vdd 0 inp inn p7 n7 ib7 divtail_buffer
IB7 ib7 0 10u
VSP7 p7 lp7 0
VSN7 n7 ln7 0
RLP7 lp7 0 1k
RLN7 ln7 0 1k
X8 vdd 0 inp inn p8 n8 ib8 divtail_buffer
IB8 ib8 0 10u
VSP8 p8 lp8 0
VSN8 n8 ln8 0
RLP8 lp8 0 1k
RLN8 ln8 0 1k
X9 vdd 0 inp inn p9 n9 ib9 divtail_buffer
IB9 ib9 0 10u
VSP9 p9 lp9 0
VSN9 n9 ln9 0
RLP9 lp9 0 1k
RLN9 ln9 0 1k
X10 vdd 0 inp inn p10 n10 ib10 divtail_buffer
IB10 ib10 0 10u
VSP10 p10 lp10 0
VSN10 n10 ln10 0
RLP10 lp10 0 1k
RLN10 ln10 0 1k
X11 vdd 0 inp inn p11 n11 ib11 divtail_buffer
IB11 ib11 0 10u
VSP11 p11 lp11 0
VSN11 n11 ln11 0
RLP11 lp11 0 1k
RLN11 ln11 0 1k

.control
* Run the nominal figures with mismatch switched off, so one model load serves both parts.
alterparam mismatch_factor=0
reset

echo "buffer: operating point"
op
let supply_current_ua = -1e6*i(vdd1)
let ioutp_dc_ua = 1e6*i(vsensep)
let ioutn_dc_ua = 1e6*i(vsensen)
print supply_current_ua ioutp_dc_ua ioutn_dc_ua
let margin_cascode_v = @m.x1.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_pair_v = @m.x1.xmn1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_tail_v = @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_gate_v = v(x1.cg)
print margin_cascode_v margin_pair_v margin_tail_v cascode_gate_v

echo "buffer: Gm and offset"
dc VD -0.2 0.2 1m
let idiff = i(vsensep) - i(vsensen)
let gm_slope = deriv(idiff)
meas dc gm find gm_slope at=0
meas dc offset_v when idiff=0
let gm_ma_per_v = 1e3*gm
let offset_mv = 1e3*offset_v
print gm_ma_per_v offset_mv

* Fit a line over +-170 mV and take the worst deviation against the full-scale current.
echo "buffer: linearity"
dc VD -0.17 0.17 1m
let x = v(d)
let y = i(vsensep) - i(vsensen)
let slope = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let intercept = mean(y) - slope*mean(x)
let linearity_pct = 100*vecmax(abs(y - slope*x - intercept))/vecmax(abs(y))
let ipin_min_ua = 1e6*vecmin(i(vsensep))
let ipin_max_ua = 1e6*vecmax(i(vsensep))
print linearity_pct ipin_min_ua ipin_max_ua

echo "buffer: output resistance"
dc VSENSEP -0.05 0.05 5m
let rout = -deriv(v(ioutp))/deriv(i(vsensep))
meas dc rout_ohm find rout at=0
let rout_kohm = rout_ohm/1k
print rout_kohm

echo "buffer: bandwidth and input capacitance"
ac dec 20 10k 2g
let gm_db = db(i(vsensep) - i(vsensen))
let vout_db = db(v(loadp) - v(loadn))
meas ac gm_low_db find gm_db at=10k
meas ac vout_low_db find vout_db at=10k
meas ac f3db_gm when gm_db=gm_low_db-3 fall=1
meas ac f3db_vout when vout_db=vout_low_db-3 fall=1
meas ac gm_peak_db max gm_db
let f3db_gm_mhz = f3db_gm/1meg
let f3db_vout_mhz = f3db_vout/1meg
let peaking_db = gm_peak_db - gm_low_db
let cin = abs(imag(i(ep1)))/(2*pi*frequency*0.5)
meas ac cin_f find cin at=10meg
let cin_pf = 1e12*cin_f
print f3db_gm_mhz f3db_vout_mhz peaking_db cin_pf

* crossings: stop here, since the lines below draw mismatch samples and a crossing is one run without mismatch
echo "buffer: mismatch samples"
* Reseed with setseed, because set rndseed in this block left the samples changing from run to run.
setseed 21
alterparam mismatch_factor=1
reset
dc VD -20m 20m 0.05m
let n = 2
let sum_squares = 0
while n le 11
  let idiff_n = i(vsp{$&n}) - i(vsn{$&n})
  meas dc offset_n when idiff_n=0
  let sum_squares = sum_squares + offset_n*offset_n
  let offset_sample_mv = 1e3*offset_n
  echo "offset_sample_$&n = $&offset_sample_mv"
  let n = n + 1
end
let offset_rms_mv = 1e3*sqrt(sum_squares/10)
print offset_rms_mv
.endc
.end
