divtail feedback loops
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice

* Test sources
Idet 0 IN DC 0 AC 0
Iinj 0 N4 DC 0 AC 0
Vloop vcg vci DC 0 AC 0
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF N4 vci vcg divtail_core

* Second channel with the offset loop open at DC, for the loop's sign
IREFO VDD irefo 10u
CDETO ino 0 5p
RLPO ioutpo 0 1k
CLPO ioutpo 0 5p
RLNO ioutno 0 1k
CLNO ioutno 0 5p
CVCIO vcio 0 5f
VOPEN vcgo 0 DC 0.95
XOPEN VDD 0 ino ioutpo ioutno VTCD irefo n4o vcio vcgo divtail_core

.control
save v.xdut.xfollower.vmeter#branch v(vcio) v(N4) v(vci) v(vcg) v(xdut.xfollower.loop_break) v(xdut.xshaper.loop_break) v.xdut.xfollower.vprobe#branch v.xdut.xshaper.vprobe#branch

* Input bias through the common-gate device
op
let input_bias_ua = 1e6 * v.xdut.xfollower.vmeter#branch
print input_bias_ua

* Follower and shaper loops, each broken at a device gate inside its cell
* Each loop takes a series voltage run and a shunt current run (Tian's double injection).
alter @v.xdut.xfollower.vprobe[acmag] = 1
ac dec 40 10 20g
alter @v.xdut.xfollower.vprobe[acmag] = 0
alter @i.xdut.xfollower.iprobe[acmag] = 1
ac dec 40 10 20g
alter @i.xdut.xfollower.iprobe[acmag] = 0
alter @v.xdut.xshaper.vprobe[acmag] = 1
ac dec 40 10 20g
alter @v.xdut.xshaper.vprobe[acmag] = 0
alter @i.xdut.xshaper.iprobe[acmag] = 1
ac dec 40 10 20g
alter @i.xdut.xshaper.iprobe[acmag] = 0

* Detector current, then a current into N4, for the fitted figures
alter Idet acmag=1
ac dec 40 10 20g
alter Idet acmag=0
alter Iinj acmag=1
ac dec 40 10 20g
alter Iinj acmag=0

* Offset loop, opened at VCOMP in the core's own top level
alter Vloop acmag=1
ac dec 40 0.1 10meg

* Combine the two runs of each loop
* With the series source's + end on the load side, v(driver) = v(load) - 1 in
* the voltage run, and the current from driver to load is -i(probe) in the
* current run. T = (Tv Ti - 1) / (2 + Tv + Ti).
setplot ac1
let tv = -(v(xdut.xfollower.loop_break) - 1) / v(xdut.xfollower.loop_break)
let ti = ac2.v.xdut.xfollower.vprobe#branch / (1 - ac2.v.xdut.xfollower.vprobe#branch)
let t = (tv * ti - 1) / (2 + tv + ti)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
meas ac follower_fu when tmag=1 fall=last
meas ac follower_phase find tph at=$&follower_fu
let follower_pm_deg = 180 + follower_phase
let follower_fu_mhz = follower_fu / 1e6
meas ac follower_t_dc find tmag at=1k
print follower_pm_deg follower_fu_mhz follower_t_dc

setplot ac3
let tv = -(v(xdut.xshaper.loop_break) - 1) / v(xdut.xshaper.loop_break)
let ti = ac4.v.xdut.xshaper.vprobe#branch / (1 - ac4.v.xdut.xshaper.vprobe#branch)
let t = (tv * ti - 1) / (2 + tv + ti)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
meas ac shaper_fu when tmag=1 fall=last
meas ac shaper_phase find tph at=$&shaper_fu
let shaper_pm_deg = 180 + shaper_phase
let shaper_fu_mhz = shaper_fu / 1e6
meas ac shaper_t_dc find tmag at=1k
print shaper_pm_deg shaper_fu_mhz shaper_t_dc

* Figures of the fitted closed-loop responses, printed for information
* The follower's current gain is N4's response to IN over N4's response to
* itself, and its Q comes from a second-order fit where the phase passes -90.
setplot ac6
let h = ac5.n4 / ac6.n4
let hmag = mag(h)
let hph = 180 * cph(h) / pi
meas ac f90 when hph=-90 cross=1
meas ac hmag_f90 find hmag at=$&f90
let follower_q = hmag_f90
meas ac f3db when hmag=0.7071 fall=1
let follower_tauin_ns = 1e9 / (2 * pi * f3db)
print follower_q follower_tauin_ns

* Shaper: Y4 = jwC4 + ga + gb/(1 + jw tau), so (Y4 - Y4(0))/jw has its
* largest imaginary part gb*tau/2 at w = 1/tau.
let y = 1 / ac6.n4
let k = (y - y[0]) / j(2 * pi * frequency)
let kim = imag(k)
let kre = real(k)
meas ac kmax max kim from=1k to=100meg
let level = 0.99 * kmax
meas ac flow when kim=$&level rise=1
meas ac fhigh when kim=$&level fall=1
let fpeak = sqrt(flow * fhigh)
meas ac kpeak find kre at=$&fpeak
let tautc = 1 / (2 * pi * fpeak)
let gb = 2 * kmax / tautc
let ga = real(y[0]) - gb
let c4 = kpeak + gb * tautc / 2
let loop_gain = gb / ga
let tau4 = c4 / ga
let bcoef = (tau4 + tautc) / (1 + loop_gain)
let ccoef = tau4 * tautc / (1 + loop_gain)
let shaper_q = sqrt(ccoef) / bcoef
let shaper_taus_ns = 1e9 * sqrt(ccoef)
let shaper_tautc_ns = 1e9 * tautc
let shaper_c4_ff = 1e15 * c4
let shaper_gm3_us = 1e6 * ga
let shaper_gm4rtc = loop_gain
print shaper_q shaper_taus_ns shaper_tautc_ns shaper_c4_ff shaper_gm3_us shaper_gm4rtc

* Offset loop sign from the open copy
* A rise at VCOMP must lower the integrator's output. An operating point on a
* positive loop can rail, which leaves no unity crossing, so such a loop is
* given -180 degrees without one.
dc VOPEN 0.8 1.1 0.3
let dc_sign = v(vcio)[1] - v(vcio)[0]
print dc_sign
set offset_dc_sign = $&dc_sign

* Offset loop: return ratio at VCOMP, phase taken from DC so that a loop that
* is positive at DC shows a negative margin
setplot ac7
let t = -v(vci) / v(vcg)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
if real(t[0]) < 0
  if tph[0] > 0
    let tph = tph - 360
  end
end
if $offset_dc_sign > 0
  echo "offset loop: positive feedback at DC, the integrator's output rises with VCOMP"
  let offset_pm_deg = -180
  print offset_pm_deg
else
  meas ac fcross when tmag=1 fall=1
  meas ac phase_cross find tph at=$&fcross
  let offset_pm_deg = 180 + phase_cross
  let offset_tau_us = 1e6 / (2 * pi * fcross)
  print offset_pm_deg offset_tau_us
end
.endc
.end
