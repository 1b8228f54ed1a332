divtail_bias block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/divtail_bias.spice
.option num_threads=1
.temp 27

.param supply=1.8

* reference and output pins held 0.8 V below VDD, as by the receiving diodes
VDD vdd 0 {supply}
IREF vdd iref 10u
VFOL fol 0 {supply-0.8}
VAMP amp 0 {supply-0.8}
VSH sh 0 {supply-0.8}
VGAIN gain 0 {supply-0.8}
VINT int 0 {supply-0.8}
VBUF buf 0 {supply-0.8}
X1 vdd 0 iref fol amp sh gain int buf vref_in divtail_bias

.control
echo "bias: tt 1.8 V 27 C"
op
let ib_fol_ua = -i(vfol)*1e6
let ib_amp_ua = -i(vamp)*1e6
let ib_sh_ua = -i(vsh)*1e6
let ib_gain_ua = -i(vgain)*1e6
let ib_int_ua = -i(vint)*1e6
let ib_buf_ua = -i(vbuf)*1e6
let vref_in_v = v(vref_in)
* total includes IREF and the output currents drawn from the receiving blocks
let total_current_ua = -i(vdd)*1e6 + ib_fol_ua + ib_amp_ua + ib_sh_ua + ib_gain_ua + ib_int_ua + ib_buf_ua
let iref_pin_v = v(iref)
print ib_fol_ua ib_amp_ua ib_sh_ua ib_gain_ua ib_int_ua ib_buf_ua vref_in_v total_current_ua iref_pin_v

* compliance, every output pulled down to 0.4 V
alter VFOL dc=0.4
alter VAMP dc=0.4
alter VSH dc=0.4
alter VGAIN dc=0.4
alter VINT dc=0.4
alter VBUF dc=0.4
op
let ib_fol_ua_0v4 = -i(vfol)*1e6
let ib_sh_ua_0v4 = -i(vsh)*1e6
let ib_int_ua_0v4 = -i(vint)*1e6
print ib_fol_ua_0v4 ib_sh_ua_0v4 ib_int_ua_0v4

* output resistance of IB_FOL
dc VFOL 0.9 1.1 0.2
let rout_fol_mohm = 0.2/(i(vfol)[0] - i(vfol)[1])/1e6
print rout_fol_mohm

* crossings: stop here, since the lines below run the bench again at its own ss and ff corners

* write the corner model files, because circbyline lowercases its lines
* and so cannot name the mixed-case PDK path itself
echo ".param MC_MM_SWITCH=0" > build/bias_ss_cold.lib
echo ".param MC_PR_SWITCH=0" >> build/bias_ss_cold.lib
echo ".param corner_factor=1" >> build/bias_ss_cold.lib
echo ".param process_mc_factor=1" >> build/bias_ss_cold.lib
echo ".param mismatch_factor=1" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice" >> build/bias_ss_cold.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice" >> build/bias_ss_cold.lib
echo ".temp 0" >> build/bias_ss_cold.lib
echo ".param MC_MM_SWITCH=0" > build/bias_ff_hot.lib
echo ".param MC_PR_SWITCH=0" >> build/bias_ff_hot.lib
echo ".param corner_factor=1" >> build/bias_ff_hot.lib
echo ".param process_mc_factor=1" >> build/bias_ff_hot.lib
echo ".param mismatch_factor=1" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice" >> build/bias_ff_hot.lib
echo ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice" >> build/bias_ff_hot.lib
echo ".temp 70" >> build/bias_ff_hot.lib

echo "bias: ss 1.71 V 0 C, resistors high"
circbyline divtail_bias block testbench, slow corner
circbyline .include build/bias_ss_cold.lib
circbyline .include build/cells/divtail_bias.spice
circbyline .option num_threads=1
circbyline vdd vdd 0 1.71
circbyline iref vdd iref 10u
circbyline vfol fol 0 0.91
circbyline vamp amp 0 0.91
circbyline vsh sh 0 0.91
circbyline vgain gain 0 0.91
circbyline vint int 0 0.91
circbyline vbuf buf 0 0.91
circbyline x1 vdd 0 iref fol amp sh gain int buf vref_in divtail_bias
circbyline .end
op
let ib_fol_ua = -i(vfol)*1e6
let ib_amp_ua = -i(vamp)*1e6
let ib_sh_ua = -i(vsh)*1e6
let ib_gain_ua = -i(vgain)*1e6
let ib_int_ua = -i(vint)*1e6
let ib_buf_ua = -i(vbuf)*1e6
let vref_in_v = v(vref_in)
let iref_pin_v = v(iref)
print ib_fol_ua ib_amp_ua ib_sh_ua ib_gain_ua ib_int_ua ib_buf_ua vref_in_v iref_pin_v

echo "bias: ff 1.89 V 70 C, resistors low"
circbyline divtail_bias block testbench, fast corner
circbyline .include build/bias_ff_hot.lib
circbyline .include build/cells/divtail_bias.spice
circbyline .option num_threads=1
circbyline vdd vdd 0 1.89
circbyline iref vdd iref 10u
circbyline vfol fol 0 1.09
circbyline vamp amp 0 1.09
circbyline vsh sh 0 1.09
circbyline vgain gain 0 1.09
circbyline vint int 0 1.09
circbyline vbuf buf 0 1.09
circbyline x1 vdd 0 iref fol amp sh gain int buf vref_in divtail_bias
circbyline .end
op
let ib_fol_ua = -i(vfol)*1e6
let ib_amp_ua = -i(vamp)*1e6
let ib_sh_ua = -i(vsh)*1e6
let ib_gain_ua = -i(vgain)*1e6
let ib_int_ua = -i(vint)*1e6
let ib_buf_ua = -i(vbuf)*1e6
let vref_in_v = v(vref_in)
let iref_pin_v = v(iref)
print ib_fol_ua ib_amp_ua ib_sh_ua ib_gain_ua ib_int_ua ib_buf_ua vref_in_v iref_pin_v
.endc
.end
