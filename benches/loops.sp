divtail feedback loops
.include spice/divtail_channel.spice
.include benches/fixture.spice

* Test sources for the three runs
Idet 0 IN DC 0 AC 1
Iprobe 0 N4 DC 0 AC 0
Vloop vcg vci DC 0 AC 0
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF N4 vci vcg divtail_core

.control
save v(N4) v(vci) v(vcg)

* Run the detector current, then a current into N4, then the offset loop
ac dec 40 10 20g
alter Idet acmag=0
alter Iprobe acmag=1
ac dec 40 10 20g
alter Iprobe acmag=0
alter Vloop acmag=1
ac dec 40 0.1 10meg

* Follower: its current gain is N4's response to IN over N4's response to itself.
* A second-order fit takes Q where the phase passes -90 degrees.
setplot ac2
let h = ac1.n4 / ac2.n4
let hmag = mag(h)
let hph = 180 * cph(h) / pi
meas ac f90 when hph=-90 cross=1
meas ac follower_q find hmag at=$&f90
meas ac f3db when hmag=0.7071 fall=1
let follower_tauin_ns = 1e9 / (2 * pi * f3db)
let zeta = 1 / (2 * follower_q)
let follower_pm_deg = 180 * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) / pi
print follower_q follower_tauin_ns follower_pm_deg

* Shaper: Y4 = jwC4 + ga + gb/(1 + jw tau), so (Y4 - Y4(0))/jw has its largest
* imaginary part gb*tau/2 at w = 1/tau.
let y = 1 / ac2.n4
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

* Exact forms of the complex pole pair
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
let zeta = 1 / (2 * shaper_q)
let shaper_pm_deg = 180 * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) / pi
print shaper_q shaper_taus_ns shaper_tautc_ns shaper_c4_ff shaper_gm3_us shaper_gm4rtc shaper_pm_deg

* Offset loop: return ratio at VCOMP, phase taken from DC so that a loop that
* is positive at DC shows a negative margin
setplot ac3
let t = -v(vci) / v(vcg)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
if real(t[0]) < 0
  if tph[0] > 0
    let tph = tph - 360
  end
end
meas ac fcross when tmag=1 fall=1
meas ac phase_cross find tph at=$&fcross
let offset_pm_deg = 180 + phase_cross
let offset_tau_us = 1e6 / (2 * pi * fcross)
print offset_pm_deg offset_tau_us
.endc
.end
