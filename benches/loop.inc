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
* With select at 0 the phase inputs sit at the DC levels of the analysed connection. With select at 1
* they come from pulse sources with 1 ns edges into the switch block's own drivers: reset until 500 ns
* (phi1, phi1a and phi2a high, phi2h low, phi2 running at the sample rate), then one sample per
* microsecond from phase 1.
vselect select 0 0
vphi1_dc phi1_dc 0 0
vphi1a_dc phi1a_dc 0 0
vphi2_dc phi2_dc 0 {dvdd}
vphi2a_dc phi2a_dc 0 {dvdd}
vphi2h_dc phi2h_dc 0 {dvdd}
vreset_pulse reset_pulse 0 pwl(0 {dvdd} 500n {dvdd} 501n 0)
vphi1_pulse phi1_pulse 0 pulse(0 {dvdd} 500n 1n 1n 436.5n 1000n)
vphi1a_pulse phi1a_pulse 0 pulse(0 {dvdd} 500n 1n 1n 374n 1000n)
vphi2_pulse phi2_pulse 0 pulse(0 {dvdd} 0 1n 1n 436.5n 1000n)
vphi2a_pulse phi2a_pulse 0 pulse(0 {dvdd} 1000n 1n 1n 374n 1000n)
vphi2h_pulse phi2h_pulse 0 pulse(0 {dvdd} 1000n 1n 1n 499n 1000n)
bphi1 phi1 0 v=v(select) * max(v(phi1_pulse), v(reset_pulse)) + (1 - v(select)) * v(phi1_dc)
bphi1a phi1a 0 v=v(select) * max(v(phi1a_pulse), v(reset_pulse)) + (1 - v(select)) * v(phi1a_dc)
bphi2 phi2 0 v=v(select) * v(phi2_pulse) + (1 - v(select)) * v(phi2_dc)
bphi2a phi2a 0 v=v(select) * max(v(phi2a_pulse), v(reset_pulse)) + (1 - v(select)) * v(phi2a_dc)
bphi2h phi2h 0 v=v(select) * v(phi2h_pulse) + (1 - v(select)) * v(phi2h_dc)

* Mode bits from the bench's gain (2, 4 or 8)
vmode2 mode2 0 {dvdd * (gain == 2)}
vmode8 mode8 0 {dvdd * (gain == 8)}

* Stage blocks
xbias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb bias
xota avdd avss xp xn drive_p drive_n vcmfb vbn vbnc vbp vbpc mode8 vcmb ota
xcmfb avdd avss outp outn inp inn vcmfb vcmb p1 p1b p2 p2b cmfb
xswitches dvdd dvss avdd avss inp inn rp rn qp qn pp pn xp xn outp outn vicm
+ phi1 phi1a phi2 phi2a phi2h p1 p1b p2 p2b r8p r8n t8p t8n q2p q2n t2p t2n mode2 mode8 switches
xcaps rp rn qp qn pp pn xp xn outp outn r8p r8n t8p t8n q2p q2n t2p t2n caparray
cadc_p outp 0 {cadc}
cadc_n outn 0 {cadc}

* Wire loads as estimated in the core schematic
cwire_xp xp 0 10f
cwire_xn xn 0 10f
cwire_rp rp 0 46f
cwire_rn rn 0 46f
cwire_qp qp 0 19f
cwire_qn qn 0 19f
cwire_pp pp 0 132f
cwire_pn pn 0 132f
cwire_outp outp 0 59f
cwire_outn outn 0 59f
cwire_r8p r8p 0 46f
cwire_r8n r8n 0 46f
cwire_t8p t8p 0 10f
cwire_t8n t8n 0 10f
cwire_q2p q2p 0 19f
cwire_q2n q2n 0 19f
cwire_t2p t2p 0 10f
cwire_t2n t2n 0 10f

* Loop break at the OTA outputs, voltage and current injection
* The n side is driven with the sign of loopsign: -1 for the differential loop, +1 for the common mode.
vsign loopsign 0 {loopsign}
vinject_p outp drive_p dc 0 ac 0
vinject_n outn drive_n dc 0 ac 0
iinject_p 0 outp dc 0 ac 0
iinject_n 0 outn dc 0 ac 0

* DC-only paths for X, P and vcmfb
* X's common mode is set to vicm plus xshift times (0.9 V - vicm), the step that R and Q give it in
* phase 2, and its difference follows the output difference, so the outputs sit at zero difference.
* P is parked on vicm through 1 GOhm for the states where it floats. vcmfb takes vcmb plus the output
* common-mode error plus cmshift, the offset of the CMFB's own charge that the transient shows. The
* 1 MH chokes resonate below 100 Hz and are open in the AC runs. The paths open when select is 1, and
* the chokes drop to 1 uH for the transient: at femtosecond steps a 1 MH choke has a companion
* resistance near 1e20 Ohm, which cost Newton its precision at some crossings.
.model dc_path sw vt=-0.5 vh=0 ron=1 roff=1e15
vxshift xshift 0 0.9
ex_cm xcm 0 vol='v(vicm) + v(xshift) * (v(incm) - v(vicm))'
ex_p xdc_p xcm vol='0.5 * (v(drive_p) - v(drive_n))'
ex_n xdc_n xcm vol='-0.5 * (v(drive_p) - v(drive_n))'
lx_p xdc_p xchoke_p 1Meg
lx_n xdc_n xchoke_n 1Meg
sx_p xchoke_p xp 0 select dc_path
sx_n xchoke_n xn 0 select dc_path
rpark_p vicm park_p 1G
rpark_n vicm park_n 1G
spark_p park_p pp 0 select dc_path
spark_n park_n pn 0 select dc_path
vcmshift cmshift 0 0
ecm cmdrive vcmb vol='0.5 * (v(drive_p) + v(drive_n)) - v(incm) + v(cmshift)'
lcm cmdrive cmchoke 1Meg
scm cmchoke vcmfb 0 select dc_path

* Start of the transient
* Reset shorts the outputs and lets the CMFB take a third of its error each sample, so the transient
* would need ten samples to forget the operating point it starts from. Until 400 ns, before the
* first phase 1, vcmfb is pulled through 10 kOhm to the level that puts the output common mode on
* the input's, and the CMFB's capacitors start charged as in operation.
vinit_pulse init_pulse 0 pwl(0 1 400n 1 401n 0)
binit_select init_select 0 v = 1 - v(select) * v(init_pulse)
rinit cmdrive init_path 10k
sinit init_path vcmfb 0 init_select dc_path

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
let cmshift1 = 0
let cmshift2 = 0

* Clocked transient, end-of-phase values of the last sample
alter vselect 1
alter lx_p 1u
alter lx_n 1u
alter lcm 1u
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
meas tran tr2_vcmb find v(vcmb) at=2.43u
meas tran tr1_xp find v(xp) at=1.93u
meas tran tr1_xn find v(xn) at=1.93u
meas tran tr1_outp find v(outp) at=1.93u
meas tran tr1_outn find v(outn) at=1.93u
meas tran tr1_vcmfb find v(vcmfb) at=1.93u
meas tran tr1_vcmb find v(vcmb) at=1.93u

* Take the CMFB's charge offset of each phase from the transient
let cmshift2 = tr2_vcmfb - tr2_vcmb - 0.5 * (tr2_outp + tr2_outn) + 0.9
let cmshift1 = tr1_vcmfb - tr1_vcmb - 0.5 * (tr1_outp + tr1_outn) + 0.9

* Restore the DC paths
alter vselect 0
alter lx_p 1Meg
alter lx_n 1Meg
alter lcm 1Meg

* Phase 2 operating point
alter vcmshift $&cmshift2
op
set op2_plot = $curplot
let dvdd_level = v(dvdd)

* Loop gain of each connection by voltage and current injection
* Connection 2 is phase 2, 1 is phase 1, 0 is phase 1 with the ADC capacitors released, 4 is
* phase 2 after the strobe (P floating, ADC released) and 3 is cycle 15 (only phi2h high).
foreach connection 2 1 0 4 3
  if $connection = 1
    alter vphi1_dc $&dvdd_level
    alter vphi1a_dc $&dvdd_level
    alter vphi2_dc 0
    alter vphi2a_dc 0
    alter vphi2h_dc 0
    alter vxshift 0
    alter vcmshift $&cmshift1
    op
    set op1_plot = $curplot
  end
  if $connection = 0
    alter cadc_p 1e-18
    alter cadc_n 1e-18
  end
  if $connection = 4
    alter vphi1_dc 0
    alter vphi1a_dc 0
    alter vphi2_dc $&dvdd_level
    alter vphi2a_dc 0
    alter vphi2h_dc $&dvdd_level
    alter vxshift 0.9
    alter vcmshift $&cmshift2
    op
  end
  if $connection = 3
    alter vphi2_dc 0
    op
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
  if $connection = 4
    set loop4_plot = $curplot
  end
  if $connection = 3
    set loop3_plot = $curplot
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
let loop_phase_margin_strobe_deg = {$loop4_plot}.loop
let loop_phase_margin_gap_deg = {$loop3_plot}.loop
let frequency_points = {$loop2_plot}.frequency

* Find each crossover and its margin
foreach figure phase_margin_deg phase_margin_phi1_deg phase_margin_phi1_noadc_deg phase_margin_strobe_deg phase_margin_gap_deg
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
