OTA open-loop gain, bandwidth and output swing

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

xota avdd avss xp xn outp outn vcmfb vbn vbnc vbp vbpc ota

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
