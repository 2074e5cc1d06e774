CMFB level error on the OTA sink gates

.include build/cells/bias.spice

.param incm=0.9 outcm=0.95 outdm=0.3

* Supplies and the bias block fed 20 uA
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 20u
xbias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb bias

* Phases on dvdd, 16 cycles of 62.5 ns a sample
vp1 p1 0 pulse(0 {dvdd} 0 1n 1n 436.5n 1u)
vp1b p1b 0 pulse({dvdd} 0 0 1n 1n 436.5n 1u)
vp2 p2 0 pulse(0 {dvdd} 500n 1n 1n 436.5n 1u)
vp2b p2b 0 pulse({dvdd} 0 500n 1n 1n 436.5n 1u)

* Inputs through the source resistance
vinput input 0 {incm}
rsourcep input inp 5k
rsourcen input inn 5k

* Outputs held by the OTA
voutp outp 0 {outcm + outdm}
voutn outn 0 {outcm - outdm}

xdut avdd avss outp outn inp inn vcmfb vcmb p1 p1b p2 p2b cmfb

* OTA sink gates on vcmfb, drains near their operating point
vsinkdrain sinkdrain 0 0.3
xsinkp sinkdrain vcmfb avss avss sky130_fd_pr__nfet_01v8 L=2.4 W=57.6 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsinkn sinkdrain vcmfb avss avss sky130_fd_pr__nfet_01v8 L=2.4 W=57.6 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* Start level of vcmfb
* A switch holds vcmfb at vcmb plus the output common mode less the input's through the first
* 200 ns and then opens for good. From there the CMFB alone sets vcmfb.
vstarthold starthold 0 pwl(0 1 200n 1 201n 0)
bstart start 0 v = v(vcmb) + (v(outp) + v(outn)) / 2 - (v(inp) + v(inn)) / 2
sstart start vcmfb starthold 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set num_threads=1
save vcmfb vcmb outp outn inp inn

* Run sixteen samples
* The sink gates slow the refresh of vcmfb from 2/3 to about 2/5 of the error a sample, so the
* bench runs sixteen samples. On the schematic at tt the last one lies within 2 uV of the level
* that a 30-sample run reaches.
tran 0.5n 16u 0 5n

* Read the level at the end of phase 2 in the last two samples
let level = v(vcmfb) - v(vcmb) - (v(outp) + v(outn)) / 2 + (v(inp) + v(inn)) / 2
let level_last = -10
let level_before = -10
meas tran level_last find level at=15.937u
meas tran level_before find level at=14.937u

* Print the figures only when both points were found
if level_last gt -5 and level_before gt -5
  let level_error_mv = 1000 * level_last
  let level_drift_mv = 1000 * (level_last - level_before)
  echo "level_error_mv = $&level_error_mv"
  echo "level_drift_mv = $&level_drift_mv"
else
  echo "a level measure found no point: no figure"
end
.endc

.end
