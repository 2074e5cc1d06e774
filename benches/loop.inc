* Howcap loop-gain fixture
.param cadc=2p

* Supplies, bias input and the 5 kOhm source at 0.9 V
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
vdvss dvss 0 0
vincm incm 0 0.9
ibias avdd ibias 20u
rsource_p incm inp 5k
rsource_n incm inn 5k

* Phases
* With select at 0 the phase inputs sit at the DC levels of the analysed phase. With select at 1 they
* come from pulse sources with 1 ns edges, one sample per microsecond starting in phase 2, and drive the
* switch block's own phase drivers.
vselect select 0 0
vphi1_dc phi1_dc 0 0
vphi1a_dc phi1a_dc 0 0
vphi2_dc phi2_dc 0 {dvdd}
vphi2a_dc phi2a_dc 0 {dvdd}
vphi2_pulse phi2_pulse 0 pulse({dvdd} 0 437n 1n 1n 561n 1000n)
vphi2a_pulse phi2a_pulse 0 pulse({dvdd} 0 374.5n 1n 1n 624n 1000n)
vphi1_pulse phi1_pulse 0 pulse(0 {dvdd} 500n 1n 1n 436.5n 1000n)
vphi1a_pulse phi1a_pulse 0 pulse(0 {dvdd} 500n 1n 1n 374n 1000n)
bphi1 phi1 0 v=v(select) * v(phi1_pulse) + (1 - v(select)) * v(phi1_dc)
bphi1a phi1a 0 v=v(select) * v(phi1a_pulse) + (1 - v(select)) * v(phi1a_dc)
bphi2 phi2 0 v=v(select) * v(phi2_pulse) + (1 - v(select)) * v(phi2_dc)
bphi2a phi2a 0 v=v(select) * v(phi2a_pulse) + (1 - v(select)) * v(phi2a_dc)

* Stage blocks
xbias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb bias
xota avdd avss xp xn drive_p drive_n vcmfb vbn vbnc vbp vbpc ota
xcmfb avdd avss outp outn inp inn vcmfb vcmb p1 p1b p2 p2b cmfb
xswitches dvdd dvss avdd avss inp inn rp rn qp qn pp pn xp xn outp outn vicm
+ phi1 phi1a phi2 phi2a p1 p1b p2 p2b switches
xcaps rp rn qp qn pp pn xp xn outp outn caparray
cadc_p outp 0 {cadc}
cadc_n outn 0 {cadc}

* Wire loads as estimated in the core schematic
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_rp rp 0 46f
cwire_rn rn 0 46f
cwire_qp qp 0 19f
cwire_qn qn 0 19f
cwire_pp pp 0 177f
cwire_pn pn 0 177f
cwire_outp outp 0 59f
cwire_outn outn 0 59f

* Loop break at the OTA outputs, voltage and current injection
* The n side is driven with the sign of loopsign: -1 for the differential loop, +1 for the common mode.
vsign loopsign 0 {loopsign}
vinject_p outp drive_p dc 0 ac 0
vinject_n outn drive_n dc 0 ac 0
iinject_p 0 outp dc 0 ac 0
iinject_n 0 outn dc 0 ac 0

* DC-only paths for X and vcmfb
* X's common mode is set to vicm plus xshift times (0.9 V - vicm), the step that R and Q give it in
* phase 2, and its difference follows the output difference, so the outputs sit at zero difference.
* vcmfb takes vcmb plus the output common-mode error. The 1 MH chokes resonate below 100 Hz and are open in
* the AC runs, and in the few microseconds of the transient their current stays near its operating-point value
* of zero.
vxshift xshift 0 0.9
ex_cm xcm 0 vol='v(vicm) + v(xshift) * (v(incm) - v(vicm))'
ex_p xdc_p xcm vol='0.5 * (v(drive_p) - v(drive_n))'
ex_n xdc_n xcm vol='-0.5 * (v(drive_p) - v(drive_n))'
lx_p xdc_p xp 1Meg
lx_n xdc_n xn 1Meg
ecm cmdrive vcmb vol='0.5 * (v(drive_p) + v(drive_n)) - v(incm)'
lcm cmdrive vcmfb 1Meg

.control
set num_threads=1

* Declare before the first analysis
* Vectors made here live in the const plot and stay visible from every later plot.
let limit_mv = 20
let found = 0
let k = 1
let points = 0
let fraction = 0
let tran_ok = 0
let op_ok = 0
let dvdd_level = 0

* Clocked transient, end-of-phase values of the last sample
alter vselect 1
tran 0.5n 2.44u
set tran_plot = $curplot
if time[length(time) - 1] > 2.435e-6
  let tran_ok = 1
end
let sign_value = v(loopsign)[0]
let half_n = 0.5 * sign_value
set sign = "$&sign_value"
set half_n = "$&half_n"
meas tran tr2_xp find v(xp) at=2.43u
meas tran tr2_xn find v(xn) at=2.43u
meas tran tr2_outp find v(outp) at=2.43u
meas tran tr2_outn find v(outn) at=2.43u
meas tran tr2_vcmfb find v(vcmfb) at=2.43u
meas tran tr1_xp find v(xp) at=1.93u
meas tran tr1_xn find v(xn) at=1.93u
meas tran tr1_outp find v(outp) at=1.93u
meas tran tr1_outn find v(outn) at=1.93u
meas tran tr1_vcmfb find v(vcmfb) at=1.93u
alter vselect 0

* Phase 2 operating point
op
set op2_plot = $curplot
let dvdd_level = v(dvdd)

* Loop gain of each connection by voltage and current injection
* Connection 2 is phase 2, 1 is phase 1, and 0 is phase 1 with the ADC capacitors released.
foreach connection 2 1 0
  if $connection = 1
    alter vphi1_dc $&dvdd_level
    alter vphi1a_dc $&dvdd_level
    alter vphi2_dc 0
    alter vphi2a_dc 0
    alter vxshift 0
    op
    set op1_plot = $curplot
  end
  if $connection = 0
    alter cadc_p 1e-18
    alter cadc_n 1e-18
  end
  alter vinject_p ac = 0.5
  alter vinject_n ac = $half_n
  ac dec 20 1k 1G
  let tv = -(v(drive_p) + $sign * v(drive_n)) / (v(outp) + $sign * v(outn))
  set voltage_plot = $curplot
  alter vinject_p ac = 0
  alter vinject_n ac = 0
  alter iinject_p ac = 0.5
  alter iinject_n ac = $half_n
  ac dec 20 1k 1G
  let iy = i(vinject_p) + $sign * i(vinject_n)
  let ti = iy / (1 - iy)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  if $connection = 2
    set loop2_plot = $curplot
  end
  if $connection = 1
    set loop1_plot = $curplot
  end
  if $connection = 0
    set loop0_plot = $curplot
  end
  alter iinject_p ac = 0
  alter iinject_n ac = 0
end

* Operating points beside the transient
setplot $op2_plot
let op2 = vector(5)
let op2[0] = v(xp)
let op2[1] = v(xn)
let op2[2] = v(outp)
let op2[3] = v(outn)
let op2[4] = v(vcmfb)
setplot $op1_plot
let op1 = vector(5)
let op1[0] = v(xp)
let op1[1] = v(xn)
let op1[2] = v(outp)
let op1[3] = v(outn)
let op1[4] = v(vcmfb)
setplot $tran_plot
if tran_ok = 1
  let tr2 = vector(5)
  let tr2[0] = tr2_xp
  let tr2[1] = tr2_xn
  let tr2[2] = tr2_outp
  let tr2[3] = tr2_outn
  let tr2[4] = tr2_vcmfb
  let tr1 = vector(5)
  let tr1[0] = tr1_xp
  let tr1[1] = tr1_xn
  let tr1[2] = tr1_outp
  let tr1[3] = tr1_outn
  let tr1[4] = tr1_vcmfb
  let op2 = {$op2_plot}.op2
  let op1 = {$op1_plot}.op1
  let error2_mv = 1000 * maximum(abs(op2 - tr2))
  let error1_mv = 1000 * maximum(abs(op1 - tr1))
  echo "Phase 2 (xp xn outp outn vcmfb), operating point: $&op2"
  echo "Phase 2 (xp xn outp outn vcmfb), transient: $&tr2"
  echo "Phase 1 (xp xn outp outn vcmfb), operating point: $&op1"
  echo "Phase 1 (xp xn outp outn vcmfb), transient: $&tr1"
  echo "op_error_phi2_mv = $&error2_mv"
  echo "op_error_phi1_mv = $&error1_mv"
  if error2_mv <= limit_mv
    if error1_mv <= limit_mv
      let op_ok = 1
    end
  end
end
if op_ok = 0
  echo "The operating point misses the transient by more than 20 mV, or the transient failed: no phase margin"
end
let loop_phase_margin_deg = {$loop2_plot}.loop
let loop_phase_margin_phi1_deg = {$loop1_plot}.loop
let loop_phase_margin_phi1_noadc_deg = {$loop0_plot}.loop
let frequency_points = {$loop2_plot}.frequency

* Find each crossover and its margin
foreach figure phase_margin_deg phase_margin_phi1_deg phase_margin_phi1_noadc_deg
  let magnitude = db(loop_$figure)
  let phase = 180 / pi * cph(loop_$figure)
  let points = length(magnitude)
  let found = 0
  let k = 1
  while k < points
    if found = 0
      if magnitude[k] < 0
        let fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
        let crossing_mhz = 1e-6 * frequency_points[k - 1] * (frequency_points[k] / frequency_points[k - 1]) ^ fraction
        let margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 1
    echo "$figure: crossover $&crossing_mhz MHz, margin $&margin deg"
    if op_ok = 1
      echo "$figure = $&margin"
    end
  else
    echo "$figure: no crossover below 1 GHz"
  end
end
.endc
