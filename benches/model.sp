divtail model parameters
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

* Test sources
Idet 0 IN DC 0 AC 0 EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut})
Xedge 0 detector_edge start={tstart}
Iinj 0 N4 DC 0 AC 0
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF N4 vcomp vcomp divtail_core

.control
save v(N4) v(IOUTP) v(IOUTN)

* Detector current, then a current into N4, with cancellation on
alter Idet acmag=1
ac dec 40 1k 1g
alter Idet acmag=0
alter Iinj acmag=1
ac dec 40 1k 1g

* Follower: N4's response to IN over its response to itself is the
* follower's current gain into its real load. Its one-pole equivalent keeps
* the phase at 2 MHz, so that the pole keeps the block's delay.
setplot ac2
let hin = ac1.v(n4) / v(n4)
let hmag = mag(hin)
let hph = cph(hin)
meas ac gain_in find hmag at=100k
meas ac phase_in find hph at=2meg
let follower_gain = gain_in
let tau_in = tan(-phase_in) / (2 * pi * 2meg)

* Gain stage and buffer: output over N4, with their loads
* The offset loop's lead is about 1e-3 rad at 2 MHz, so the phase there is
* the gain stage's and the load's. The 1 kOhm and 5 pF pole of the board load
* is taken out, and the rest of the output node stays in tau_g.
let gout = (v(ioutp) - v(ioutn)) / v(n4)
let gmag = mag(gout)
let gph = cph(gout)
meas ac gain_a find gmag at=100k
meas ac phase_g find gph at=2meg
let tau_l = 1k * 5p
let wfit = 2 * pi * 2meg
let tau_g = tan(-phase_g - atan(wfit * tau_l)) / wfit

* Shaper: Y4 = jwC4 + ga + gb/(1 + jw tau), so (Y4 - Y4(0))/jw has its
* largest imaginary part gb*tau/2 at w = 1/tau.
let y = 1 / v(n4)
let k = (y - y[0]) / j(2 * pi * frequency)
let kim = imag(k)
let kre = real(k)
meas ac kmax max kim from=3k to=100meg
let level = 0.99 * kmax
meas ac flow when kim=$&level rise=1
meas ac fhigh when kim=$&level fall=1
let fpeak = sqrt(flow * fhigh)
meas ac kpeak find kre at=$&fpeak
let tau_tc = 1 / (2 * pi * fpeak)
let gb = 2 * kmax / tau_tc
let ga = real(y[0]) - gb
let c4 = kpeak + gb * tau_tc / 2
let rm_shaper = 1 / (ga + gb)
let tau_s = sqrt(c4 * tau_tc * rm_shaper)
let q_s = tau_s / ((c4 + ga * tau_tc) * rm_shaper)

* Print the parameters in the model's units
let model_a = gain_a
let model_follower_gain = follower_gain
let model_rm_kohm = 1e-3 * follower_gain * rm_shaper
let model_tau_in_ns = 1e9 * tau_in
let model_tau_s_ns = 1e9 * tau_s
let model_q = q_s
let model_tau_tc_ns = 1e9 * tau_tc
let model_tau_g_ns = 1e9 * tau_g
let model_tau_l_ns = 1e9 * tau_l
print model_a model_follower_gain model_rm_kohm model_tau_in_ns model_tau_s_ns model_q model_tau_tc_ns model_tau_g_ns model_tau_l_ns
set follower_gain = "$&follower_gain"

* Transistor delta response, measured as the delta bench does
alter Iinj acmag=0
tran 0.1n 700n 0 0.25n
let vdiff = v(IOUTP) - v(IOUTN)
meas tran base find vdiff at=290n
let vout = vdiff - base
meas tran vpeak max vout from=300n to=700n
let level = 0.999 * vpeak
meas tran trise when vout=$&level rise=1 from=300n
meas tran tfall when vout=$&level fall=1 from=300n
let transistor_peak_mv = 1000 * vpeak
let transistor_peaking_ns = 1e9 * ((trise + tfall) / 2 - 300n)
print transistor_peak_mv transistor_peaking_ns

* Shaper with VTCD at VSS: one pole, Y4 = 1/R + jwC
alter VTCD dc=0
alter Iinj acmag=1
ac dec 40 1k 1g
let yoff = 1 / v(n4)
let ryoff = real(yoff)
let iyoff = imag(yoff) / (2 * pi * frequency)
meas ac goff find ryoff at=1k
meas ac coff find iyoff at=1meg
let rm_shaper_off = 1 / goff
let tau_off = coff / goff
let model_rm_off_kohm = 1e-3 * $follower_gain * rm_shaper_off
let model_tau_off_ns = 1e9 * tau_off
print model_rm_off_kohm model_tau_off_ns

.endc
.end
