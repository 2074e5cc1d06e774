OTA open-loop gain, bandwidth and output swing
.param gain=4

* Bias block, which is not a listed cell of the OTA's own configuration
.include build/cells/bias.spice

* Supplies and the 20 uA bias input
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias avdd ibias 20u
xbias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb bias

* Output targets, moved by the control block
vtarget_dm target_dm 0 0
vtarget_cm target_cm 0 0.9

* DC-only differential feedback
* X sits at vicm and moves by half the output error. The 1 GH chokes and 1 F capacitors open the path
* above a millihertz, so the AC sources alone drive X.
edc_p xdc_p vicm vol='0.5*(v(outp)-v(outn)-v(target_dm))'
edc_n xdc_n vicm vol='-0.5*(v(outp)-v(outn)-v(target_dm))'
lchoke_p xdc_p xhold_p 1G
lchoke_n xdc_n xhold_n 1G
chold_p xhold_p 0 1
chold_n xhold_n 0 1
vac_p xp xhold_p dc 0 ac 0.5
vac_n xn xhold_n dc 0 ac -0.5

* DC-only common-mode path in place of the SC CMFB
* vcmfb is held at vcmb plus the output common-mode error, and is AC-grounded.
ecm cmdrive vcmb vol='0.5*(v(outp)+v(outn))-v(target_cm)'
lchoke_cm cmdrive vcmfb 1G
chold_cm vcmfb 0 1

* Mode bit from the bench's gain, on the digital supply
vmode8 mode8 0 {dvdd * (gain == 8)}

xota avdd avss xp xn outp outn vcmfb vbn vbnc vbp vbpc mode8 vcmb ota

* Replicas of the output-stack devices, one finger each
* Each replica's terminals follow the OTA's own nodes, so it has the bias of the device it copies, and
* its vdsat can be read by name from an extracted netlist too. It runs from a supply of its own.
vreplica replica_avdd 0 {vdd}
esource_gate source_gate 0 vol='v(vbp)'
esource_drain source_drain 0 vol='v(xota.foldp)'
xsource_replica source_drain source_gate replica_avdd replica_avdd sky130_fd_pr__pfet_01v8
+ w=31.25 l=1 ad=9.0625 as=9.0625 pd=63.08 ps=63.08
epcascode_source pcascode_source 0 vol='v(xota.foldp)'
epcascode_gate pcascode_gate 0 vol='v(xota.pgatep)'
epcascode_drain pcascode_drain 0 vol='v(outp)'
xpcascode_replica pcascode_drain pcascode_gate pcascode_source replica_avdd sky130_fd_pr__pfet_01v8
+ w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
encascode_drain ncascode_drain 0 vol='v(outn)'
encascode_gate ncascode_gate 0 vol='v(xota.ngaten)'
encascode_source ncascode_source 0 vol='v(xota.sinkn)'
xncascode_replica ncascode_drain ncascode_gate ncascode_source 0 sky130_fd_pr__nfet_01v8
+ w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
esink_gate sink_gate 0 vol='v(vcmfb)'
esink_drain sink_drain 0 vol='v(xota.sinkn)'
xsink_replica sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8
+ w=3.6 l=2.4 ad=1.044 as=1.044 pd=7.78 ps=7.78

* Output loads
cload_p outp 0 4.1p
cload_n outn 0 4.1p

.control
set num_threads=1
let pass_db = 80
let found = 0
let k = 1
let low = 0
let high = 0
let level = 0
let step = 0

* Gain and unity-gain frequency at the 0.9 V output common mode
ac dec 20 1 1G
let magnitude = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
let gain_db = magnitude[0]
let points = length(magnitude)
let k = 1
let found = 0
while k < points
  if found = 0
    if magnitude[k] < 0
      let fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
      let ugf_mhz = 1e-6 * frequency[k - 1] * (frequency[k] / frequency[k - 1]) ^ fraction
      let pm_unity_deg = 180 - phase[0] + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
echo "gain_db = $&gain_db"
if found = 1
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_unity_deg = $&pm_unity_deg"
end

* Operating point at mid-swing
op
let supply_ma = -1000 * i(vavdd)
let vicm_v = v(vicm)
let tail_mv = 1000 * v(xota.tail)
let source_vds_mv = 1000 * (v(avdd) - v(xota.foldp))
let sink_vds_mv = 1000 * v(xota.sinkp)
let cmfb_offset_mv = 1000 * (v(vcmfb) - v(vcmb))
echo "supply_ma = $&supply_ma"
echo "vicm_v = $&vicm_v"
echo "tail_mv = $&tail_mv"
echo "source_vds_mv = $&source_vds_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "cmfb_offset_mv = $&cmfb_offset_mv"

* Gain at full swing, outp at 1.2 V and outn at 0.6 V
alter vtarget_dm 0.6
ac lin 1 1 1
let gain_swing_db = db(v(outp) - v(outn))
echo "gain_swing_db = $&gain_swing_db"

* Headroom of the output stacks at full swing
* Each device's margin is its Vds less its vdsat. outp at 1.2 V loads the PMOS stack of side p, and
* outn at 0.6 V the NMOS stack of side n. A stack's headroom is the smaller margin of its two devices.
op
let source_mv = 1000 * (v(avdd) - v(xota.foldp) - abs(@m.xsource_replica.msky130_fd_pr__pfet_01v8[vdsat]))
let pcascode_mv = 1000 * (v(xota.foldp) - v(outp) - abs(@m.xpcascode_replica.msky130_fd_pr__pfet_01v8[vdsat]))
let ncascode_mv = 1000 * (v(outn) - v(xota.sinkn) - abs(@m.xncascode_replica.msky130_fd_pr__nfet_01v8[vdsat]))
let sink_mv = 1000 * (v(xota.sinkn) - abs(@m.xsink_replica.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_p_mv = source_mv
if pcascode_mv < headroom_p_mv
  let headroom_p_mv = pcascode_mv
end
let headroom_n_mv = sink_mv
if ncascode_mv < headroom_n_mv
  let headroom_n_mv = ncascode_mv
end
let outp_v = v(outp)
let outn_v = v(outn)
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "source_margin_mv = $&source_mv"
echo "pcascode_margin_mv = $&pcascode_mv"
echo "ncascode_margin_mv = $&ncascode_mv"
echo "sink_margin_mv = $&sink_mv"
let headroom_mv = headroom_p_mv
if headroom_n_mv < headroom_mv
  let headroom_mv = headroom_n_mv
end
echo "headroom_p_mv = $&headroom_p_mv"
echo "headroom_n_mv = $&headroom_n_mv"
echo "headroom_mv = $&headroom_mv"
alter vtarget_dm 0

* Upper limit of the PMOS stacks
* Bisect for the highest output common mode that keeps the gain at 80 dB or more, then take 1.2 V off.
let low = 0.9
let high = 1.7
alter vtarget_cm $&low
ac lin 1 1 1
let start_db = db(v(outp) - v(outn))
if start_db >= pass_db
  let step = 0
  while step < 9
    let level = (low + high) / 2
    alter vtarget_cm $&level
    ac lin 1 1 1
    let trial_db = db(v(outp) - v(outn))
    if trial_db >= pass_db
      let low = level
    else
      let high = level
    end
    let step = step + 1
  end
  let stack_p_mv = 1000 * (low - 1.2)
  echo "stack_p_mv = $&stack_p_mv"
end

* Lower limit of the NMOS stacks
let low = 0.1
let high = 0.9
alter vtarget_cm $&high
ac lin 1 1 1
let start_db = db(v(outp) - v(outn))
if start_db >= pass_db
  let step = 0
  while step < 9
    let level = (low + high) / 2
    alter vtarget_cm $&level
    ac lin 1 1 1
    let trial_db = db(v(outp) - v(outn))
    if trial_db >= pass_db
      let high = level
    else
      let low = level
    end
    let step = step + 1
  end
  let stack_n_mv = 1000 * (0.6 - high)
  echo "stack_n_mv = $&stack_n_mv"
end
.endc
.end
