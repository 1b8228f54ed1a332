divtail_integrator block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/cells/divtail_integrator.spice
.option num_threads=1
.temp 27

* Bias the cells and drive the inputs at 0.9 V common mode
.param supply=1.8
VDD vdd 0 {supply}
VDD1 vdd1 0 {supply}
IBIAS ib 0 0.5u
VCM cm 0 0.9
VD d 0 dc 0 ac 0
EP inp cm d 0 0.5
EN inn cm d 0 -0.5

* Hold VCOMP at 0.95 V on the cell under test
X1 vdd1 0 inp inn vcomp ib divtail_integrator
VCOMP vcomp 0 dc 0.95 ac 1

* Leave VCOMP open on a second copy for the DC gain and the loop
IBOPEN ibopen 0 0.5u
XOPEN vdd 0 inp inn vopen ibopen divtail_integrator

* Add copies for the mismatch samples
X2 vdd 0 inp inn vc2 ib2 divtail_integrator
X3 vdd 0 inp inn vc3 ib3 divtail_integrator
X4 vdd 0 inp inn vc4 ib4 divtail_integrator
X5 vdd 0 inp inn vc5 ib5 divtail_integrator
X6 vdd 0 inp inn vc6 ib6 divtail_integrator
X7 vdd 0 inp inn vc7 ib7 divtail_integrator
X8 vdd 0 inp inn vc8 ib8 divtail_integrator
X9 vdd 0 inp inn vc9 ib9 divtail_integrator
X10 vdd 0 inp inn vc10 ib10 divtail_integrator
X11 vdd 0 inp inn vc11 ib11 divtail_integrator
VC2 vc2 0 0.95
VC3 vc3 0 0.95
VC4 vc4 0 0.95
VC5 vc5 0 0.95
VC6 vc6 0 0.95
VC7 vc7 0 0.95
VC8 vc8 0 0.95
VC9 vc9 0 0.95
VC10 vc10 0 0.95
VC11 vc11 0 0.95
IB2 ib2 0 0.5u
IB3 ib3 0 0.5u
IB4 ib4 0 0.5u
IB5 ib5 0 0.5u
IB6 ib6 0 0.5u
IB7 ib7 0 0.5u
IB8 ib8 0 0.5u
IB9 ib9 0 0.5u
IB10 ib10 0 0.5u
IB11 ib11 0 0.5u

.control
* Run the nominal figures with mismatch switched off, so one model load serves both parts.
alterparam mismatch_factor=0
reset

echo "integrator: operating point"
op
let supply_current_ua = -1e6*i(vdd1)
print supply_current_ua

echo "integrator: Gm, offset and linear range"
dc VD -0.8 0.8 2m
let iout = i(vcomp)
let gm_slope = deriv(iout)
meas dc gm find gm_slope at=0
meas dc offset_v when iout=0
meas dc iout_max max iout
meas dc iout_min min iout
meas dc vd_gm_half when gm_slope=gm/2 rise=1
let gm_ns = 1e9*gm
let offset_mv = 1e3*offset_v
let v_lin = (iout_max - iout_min)/(2*gm)
let v_gm_half = abs(vd_gm_half)
print gm_ns offset_mv v_lin v_gm_half
set gm_value = "$&gm"

echo "integrator: output resistance"
dc VCOMP 0.75 1.15 5m
let gout = -deriv(i(vcomp))
meas dc gout_low find gout at=0.8
meas dc gout_mid find gout at=0.95
meas dc gout_high find gout at=1.1
let rout_gohm_low = 1e-9/gout_low
let rout_gohm_mid = 1e-9/gout_mid
let rout_gohm_high = 1e-9/gout_high
print rout_gohm_low rout_gohm_mid rout_gohm_high

echo "integrator: DC gain with VCOMP open"
dc VD -30m 30m 0.1m
let gain = deriv(v(vopen))
meas dc vd_mid when v(vopen)=0.95
meas dc dc_gain_low find gain when v(vopen)=0.8
meas dc dc_gain_mid find gain when v(vopen)=0.95
meas dc dc_gain_high find gain when v(vopen)=1.1
print dc_gain_low dc_gain_mid dc_gain_high
set vd_bias = "$&vd_mid"

echo "integrator: capacitance and time constant"
ac lin 1 10k 10k
let c_int = abs(imag(i(vcomp)))/(2*pi*10k)
let c_int_pf = 1e12*c_int
let tau_us = 1e6*c_int/(5*$gm_value)
print c_int_pf tau_us

* Close the loop with an ideal gain stage (gain 5, 20 ns pole) around the open copy.
echo "integrator: loop phase margin"
alter VD dc = $vd_bias
alter VD ac = 1
alter VCOMP ac = 0
ac dec 50 10 1meg
let loop = 5*v(vopen)/(1 + j(2*pi*frequency*20n))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_phase when loop_db=0
let f_unity_khz = f_unity/1k
let phase_margin_deg = 180 + phase_unity
print f_unity_khz phase_margin_deg
alter VD dc = 0
alter VD ac = 0

* crossings: stop here, since the lines below draw mismatch samples and a crossing is one run without mismatch
echo "integrator: mismatch samples"
* Reseed with setseed, because set rndseed in this block left the samples changing from run to run.
setseed 11
alterparam mismatch_factor=1
reset
dc VD -20m 20m 0.05m
let n = 2
let sum_squares = 0
while n le 11
  let iout_n = i(vc{$&n})
  meas dc offset_n when iout_n=0
  let sum_squares = sum_squares + offset_n*offset_n
  let offset_sample_mv = 1e3*offset_n
  echo "offset_sample_$&n = $&offset_sample_mv"
  let n = n + 1
end
let offset_rms_mv = 1e3*sqrt(sum_squares/10)
print offset_rms_mv
.endc
.end
