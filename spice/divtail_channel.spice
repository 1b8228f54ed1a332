* divtail channel

* Channel core with N4 brought out and the offset loop's node split in two
* VCOMP_INT is the integrator's output and VCOMP_GAIN the gain stage's input.
* divtail_channel ties them. The loop bench opens them and drives N4.
.subckt divtail_core VDD VSS IN IOUTP IOUTN VTCD IREF N4 VCOMP_INT VCOMP_GAIN
xbias VDD VSS IREF ib_fol ib_amp ib_sh ib_gain ib_int ib_buf vref_in divtail_bias
xfollower VDD VSS IN N4 vref_in ib_fol ib_amp divtail_follower
xshaper VDD VSS N4 VTCD ib_sh divtail_shaper
xgain VDD VSS N4 VCOMP_GAIN outp outn ib_gain divtail_gain
xintegrator VDD VSS outp outn VCOMP_INT ib_int divtail_integrator
xbuffer VDD VSS outp outn IOUTP IOUTN ib_buf divtail_buffer

* Estimated wire loads
* N4 has no entry: it joins the two drawn cells, whose extracted netlists
* carry their own parts of it. Its short run to the gain stage is not estimated.
cw_in IN VSS 60f
cw_outp outp VSS 20f
cw_outn outn VSS 20f
cw_vcomp_int VCOMP_INT VSS 5f
cw_vcomp_gain VCOMP_GAIN VSS 5f
cw_ioutp IOUTP VSS 50f
cw_ioutn IOUTN VSS 50f
cw_vref_in vref_in VSS 30f
cw_ib_fol ib_fol VSS 30f
cw_ib_amp ib_amp VSS 30f
cw_ib_sh ib_sh VSS 30f
cw_ib_gain ib_gain VSS 30f
cw_ib_int ib_int VSS 30f
cw_ib_buf ib_buf VSS 30f
.ends divtail_core

* Channel
.subckt divtail_channel VDD VSS IN IOUTP IOUTN VTCD IREF
xcore VDD VSS IN IOUTP IOUTN VTCD IREF n4 vcomp vcomp divtail_core
.ends divtail_channel
