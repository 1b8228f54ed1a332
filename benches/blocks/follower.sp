divtail_follower block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/divtail_follower.spice
.option num_threads=1
.temp 27

* supply and bias stand-ins
.param supply=1.8
VDD vdd 0 {supply}
IFOL ib_fol 0 8u
IAMP ib_amp 0 10u

* VREF_IN stand-in, 5 uA through the sink poly as in divtail_bias
IVREF 0 vref_in 5u
XRVREF vref_in 0 0 sky130_fd_pr__res_high_po_0p35 L=113.6 mult=1 m=1

* detector at IN and shaper load at OUT, as in the channel
CDET in 0 5p
IDET 0 in dc 0 ac 1
VMEAS out n4 0
RSHAPER n4 n4ref 250k
CSHAPER n4 n4ref 91f
VN4 n4ref 0 0.95
ITEST 0 out dc 0 ac 0
HOUT iout 0 VMEAS 1
X1 vdd 0 in out vref_in ib_fol ib_amp divtail_follower

* second copy with OUT held at 0.95 V, for the intrinsic current gain
VDDB vddb 0 {supply}
IFOLB ib_folb 0 8u
IAMPB ib_ampb 0 10u
CDETB inb 0 5p
IDETB 0 inb dc 0 ac 1
VSHORT outb 0 0.95
XB vddb 0 inb outb vref_in ib_folb ib_ampb divtail_follower

.control
echo "follower: operating point"
op
let in_dc_v = v(in)
let out_dc_current_na = i(vmeas)*1e9
let idd_ua = -i(vdd)*1e6
let ib_fol_pin_v = v(ib_fol)
let ib_amp_pin_v = v(ib_amp)
print in_dc_v out_dc_current_na idd_ua ib_fol_pin_v ib_amp_pin_v

* saturation margins of the signal stack
let margin_sink_v = @m.x1.xmsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_cg_v = @m.x1.xmcg.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_src_v = @m.x1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_amp_v = @m.x1.xmina.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmina.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_ampcas_v = @m.x1.xminca.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xminca.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_load_v = @m.x1.xmls.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmls.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let in_level_mv = 1000*(v(in) - v(vref_in))
print margin_sink_v margin_cg_v margin_src_v margin_amp_v margin_ampcas_v margin_load_v in_level_mv

echo "follower: current gain"
ac dec 40 1k 3G
let gain_loaded = mag(i(vmeas))
let gain = mag(i(vshort))
let yin = 1/v(inb)
let gms = real(yin)
let phase = cph(i(vshort))
meas ac gain_1mhz find gain_loaded at=1e6
meas ac gain_intrinsic_1mhz find gain at=1e6
meas ac gms1 find gms at=1e6
let gain_3db = gain_intrinsic_1mhz*0.7071
meas ac f3db when gain=gain_3db fall=1
meas ac gain_max max gain
meas ac f90 when phase=-1.5708
meas ac gain_f90 find gain at=f90
let tau_in_ns = 1e9/(2*pi*f3db)
let peaking_db = 20*log10(gain_max/gain_intrinsic_1mhz)

* second-order fit, the gain at the -90 degree frequency is 1/(2 zeta)
let zeta = 0.5*gain_intrinsic_1mhz/gain_f90
let pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
let gms1_ms = gms1*1e3
print gain_1mhz gms1_ms tau_in_ns peaking_db zeta pm_deg

echo "follower: output impedance"
alter IDET ac=0
alter ITEST ac=1
ac dec 10 10 10Meg
let yout = 1/v(out) - (1/250e3 + j(2*pi*frequency*91e-15))
let rout = 1/real(yout)
let cout = imag(yout)/(2*pi*frequency)
meas ac rout_1khz find rout at=1e3
meas ac cout_1mhz find cout at=1e6
let rout_mohm = rout_1khz/1e6
let cout_ff = cout_1mhz*1e15
print rout_mohm cout_ff
alter ITEST ac=0
alter IDET ac=1

echo "follower: noise"
noise v(iout) IDET dec 10 1e5 1e7
setplot previous
let in_noise_100khz_pa = inoise_spectrum[0]*1e12
let in_noise_1mhz_pa = inoise_spectrum[10]*1e12
let in_noise_10mhz_pa = inoise_spectrum[20]*1e12
let out_noise_1mhz_pa = onoise_spectrum[10]*1e12
print in_noise_100khz_pa in_noise_1mhz_pa in_noise_10mhz_pa out_noise_1mhz_pa

* crossings: stop here, since the lines below step the supply away from the crossing's own
echo "follower: supply"
alter VDD dc=1.71
op
let in_dc_v_1v71 = v(in)
let out_dc_current_na_1v71 = i(vmeas)*1e9
print in_dc_v_1v71 out_dc_current_na_1v71
alter VDD dc=1.89
op
let in_dc_v_1v89 = v(in)
let out_dc_current_na_1v89 = i(vmeas)*1e9
print in_dc_v_1v89 out_dc_current_na_1v89
.endc
.end
