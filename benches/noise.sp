divtail noise
.include spice/divtail_channel.spice
.include benches/detector.spice
.include benches/fixture.spice
.param qe=25000 taut=2n
.param qcoul={qe*1.602176634e-19}

Idet 0 IN EXP(0 {qcoul/(taut-trise)} {tstart} {trise} {tstart} {taut}) AC 1
Xedge 0 detector_edge start={tstart}
XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel

.control
set wr_singlescale
set wr_vecnames
save v(IOUTP) v(IOUTN)

* Pulse and output noise at each detector capacitance
foreach cap 2p 5p 10p
  alterparam cdet=$cap
  reset
  tran 0.1n 700n 0 0.25n
  let vout = v(IOUTP) - v(IOUTN)
  wrdata pulse_{$cap}.dat vout
  noise v(IOUTP,IOUTN) Idet dec 25 10 5g 1
  print all > noise_summary_{$cap}.txt
  setplot previous
  wrdata noise_{$cap}.dat onoise_spectrum
  echo "noise run at $cap written"
end
.endc
.end
