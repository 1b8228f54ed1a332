divtail_shaper block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/divtail_shaper.spice
.option num_threads=1
.temp 27

.param supply=1.8
vdd vdd 0 {supply}
vss vss 0 0
vtcd vtcd 0 {supply}
ibias ib_sh 0 5u
xshaper vdd vss n4 vtcd ib_sh divtail_shaper

* follower and gain stage stand-ins
rfollower n4 vfollower 10meg
vfollower vfollower 0 0.95
cfollower n4 0 15f
cgain n4 0 10f

* gain stage and load poles for the noise estimate
egain g1 0 n4 0 1
rgain g1 g2 20k noisy=0
cgain2 g2 0 1p
eload g3 0 g2 0 1
rload g3 g4 5k noisy=0
cload g4 0 1p

* 4 fC in 2 ns, unit current for AC
iin 0 n4 dc 0 ac 1 pulse(0 2u 10n 10p 10p 2n 1)

.control
set noaskquit
echo "running operating points"
op
set supply = "$&v(vdd)"
set n4on = "$&v(n4)"
let isupply = -i(vdd) * 1e6
set iua = "$&isupply"
alter vtcd dc = 0
op
set n4off = "$&v(n4)"
alter vtcd dc = $supply
let shift = ($n4off - $n4on) * 1000
echo "n4_dc_on_v = $n4on"
echo "n4_dc_off_v = $n4off"
echo "n4_dc_shift_mv = $&shift"
echo "supply_current_ua = $iua"

echo "running AC points"
* transimpedance at DC and at two frequencies near the poles
ac lin 1 1 1
let z = real(v(n4))
set rm = "$&z"
ac lin 1 1meg 1meg
let z = real(v(n4))
set x1 = "$&z"
let z = imag(v(n4))
set y1 = "$&z"
ac lin 1 4meg 4meg
let z = real(v(n4))
set x2 = "$&z"
let z = imag(v(n4))
set y2 = "$&z"

* fit Z = Rm (1 + s tau_tc) / (1 + b s + c s^2) through both points
let w1 = 2 * pi * 1e6
let w2 = 2 * pi * 4e6
let a11 = $y1 * w1
let a12 = $x1 * w1^2
let a21 = $y2 * w2
let a22 = $x2 * w2^2
let r1 = $x1 - $rm
let r2 = $x2 - $rm
let det = a11 * a22 - a12 * a21
let b = (r1 * a22 - a12 * r2) / det
let c = (a11 * r2 - r1 * a21) / det
let p = ($y1 + b * $x1 * w1 - c * $y1 * w1^2) / w1
let taus_ns = sqrt(c) * 1e9
let q = sqrt(c) / b
let tautc_ns = p / $rm * 1e9
let rm_k = $rm / 1000

* equivalent Y4 = s C4 + gm3 + gm3 gm4 Rtc / (1 + s tau_tc)
let tau = p / $rm
let c4_ff = c / (tau * $rm) * 1e15
let gm3 = (b - c / tau) / (tau * $rm)
let gm3_us = gm3 * 1e6
let loop = (1 / $rm - gm3) / gm3
echo "transimpedance_dc_kohm = $&rm_k"
echo "tau_s_ns = $&taus_ns"
echo "q = $&q"
echo "tau_tc_ns = $&tautc_ns"
echo "gm3_us = $&gm3_us"
echo "gm4_rtc = $&loop"
echo "c4_ff = $&c4_ff"

* delta response of v(n4)
echo "running transient"
tran 0.05n 600n
meas tran base find v(n4) at=9n
meas tran top max v(n4) from=10n to=300n
let slope = deriv(v(n4))
meas tran ttop when slope=0 fall=1 from=10.5n to=300n
let peak_mv = (top - base) * 1000
let peaking_ns = (ttop - 10n) * 1e9
meas tran low min v(n4) from=12n to=600n
let under_pct = (base - low) / (top - base) * 100
echo "delta_peak_mv = $&peak_mv"
echo "delta_peaking_ns = $&peaking_ns"
echo "delta_undershoot_pct = $&under_pct"
meas tran fbase find v(g4) at=9n
meas tran ftop max v(g4) from=10n to=300n
let volt_per_e = (ftop - fbase) / 4e-15 * 1.602e-19
set vpe = "$&volt_per_e"

* shaper noise after the gain and load poles, as equivalent charge
echo "running noise"
noise v(g4) iin dec 20 10k 300meg
let enc = onoise_total / $vpe
echo "shaper_enc_e = $&enc"
setplot previous
let in1m_pa = inoise_spectrum[40] * 1e12
let in4m_pa = inoise_spectrum[52] * 1e12
echo "input_noise_1mhz_pa = $&in1m_pa"
echo "input_noise_4mhz_pa = $&in4m_pa"
.endc
.end
