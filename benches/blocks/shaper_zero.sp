divtail_shaper zero against the VR node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/shaper_zero/shaper.spice
.option num_threads=1
.temp 27

vdd vdd 0 1.8
vtcd vtcd 0 1.8
ibias ib_sh 0 5u
xshaper vdd 0 n4 vtcd ib_sh divtail_shaper

* N4 held at its level, with the test signal on it
vn4 n4 0 dc 0.95 ac 1

* Bench-only capacitor that can hold VR, 1 fF until altered
chold xshaper.vr 0 1f

.control
echo "shaper_zero: Y4 with VR as drawn, then held by 1 F"
foreach hold 1f 1
  alter chold c=$hold
  ac dec 40 1k 1g
  let y = -i(vn4)
  let k = (y - y[0]) / j(2 * pi * frequency)
  let kim = imag(k)
  meas ac kmax max kim from=3k to=100meg
  let level = 0.99 * kmax
  meas ac flow when kim=$&level rise=1
  meas ac fhigh when kim=$&level fall=1
  let tau_ns = 1e9 / (2 * pi * sqrt(flow * fhigh))
  echo "chold = $hold F: tau_ns = $&tau_ns"
end
.endc
.end
