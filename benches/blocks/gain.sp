divtail_gain block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/divtail_gain.spice
.option num_threads=1
.temp 27

.param supply=1.8
vdd vdd 0 {supply}
vss vss 0 0
ibias ib_gain 0 10u
vinp inp 0 dc 0.95 ac 1 exp(0.95 0.95 10n 1n 12n 40n)
vinn inn 0 dc 0.95
xgain vdd vss inp inn outp outn ib_gain divtail_gain

* buffer input pair and integrator sense
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
set noaskquit
echo "running operating point"
op
let cm = (v(outp) + v(outn)) / 2
let offset_mv = (v(outp) - v(outn)) * 1000
let isupply = -i(vdd) * 1e6
echo "output_cm_v = $&cm"
echo "output_offset_mv = $&offset_mv"
echo "supply_current_ua = $&isupply"

echo "running AC"
ac dec 50 10k 1g
let gain = mag(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn)) * 180 / pi
meas ac gain_dc find gain at=10k
meas ac gain_1m find gain at=1meg
meas ac sign_1m find phase at=1meg
let level = gain_dc / sqrt(2)
meas ac f3db when gain=level fall=1
let tau_ns = 1e9 / (2 * pi * f3db)
let f3db_mhz = f3db / 1e6
let cin = imag(-i(vinp)) / (2 * pi * frequency)
meas ac cin_1m find cin at=1meg
let cin_ff = cin_1m * 1e15
echo "gain_dc = $&gain_dc"
echo "gain_1mhz = $&gain_1m"
echo "phase_1mhz_deg = $&sign_1m"
echo "f3db_mhz = $&f3db_mhz"
echo "tau_g_ns = $&tau_ns"
echo "input_cap_ff = $&cin_ff"

* straight-line error of the output peak for N4-like pulses up to 63 mV
echo "running pulses"
alter @vinp[exp] = [ 0.95 0.887 10n 1n 12n 40n ]
tran 0.1n 200n
let d = v(outp) - v(outn)
meas tran base find d at=9n
meas tran top min d from=10n to=150n
let peak = top - base
set peak1 = "$&peak"

alter @vinp[exp] = [ 0.95 0.9185 10n 1n 12n 40n ]
tran 0.1n 200n
let d = v(outp) - v(outn)
meas tran base find d at=9n
meas tran top min d from=10n to=150n
let peak = top - base
set peak2 = "$&peak"

alter @vinp[exp] = [ 0.95 0.9815 10n 1n 12n 40n ]
tran 0.1n 200n
let d = v(outp) - v(outn)
meas tran base find d at=9n
meas tran top max d from=10n to=150n
let peak = top - base
set peak3 = "$&peak"

alter @vinp[exp] = [ 0.95 1.013 10n 1n 12n 40n ]
tran 0.1n 200n
let d = v(outp) - v(outn)
meas tran base find d at=9n
meas tran top max d from=10n to=150n
let peak = top - base
set peak4 = "$&peak"

let x1 = -63m
let x2 = -31.5m
let x3 = 31.5m
let x4 = 63m
let mean = ($peak1 + $peak2 + $peak3 + $peak4) / 4
let slope = (x1 * $peak1 + x2 * $peak2 + x3 * $peak3 + x4 * $peak4) / (x1^2 + x2^2 + x3^2 + x4^2)
let e1 = abs($peak1 - mean - slope * x1)
let e2 = abs($peak2 - mean - slope * x2)
let e3 = abs($peak3 - mean - slope * x3)
let e4 = abs($peak4 - mean - slope * x4)
let worst = max(max(e1, e2), max(e3, e4)) / abs($peak4) * 100
let full = $peak4 * 1000
echo "pulse_peak_63mv_mv = $&full"
echo "linearity_error_pct = $&worst"
.endc
.end
