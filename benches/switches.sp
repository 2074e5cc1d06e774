Switches: on-resistance, phase drivers and P-switch injection

.param delta=1m

* Supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
vdvss dvss 0 0

* Sweep levels: signal 0.6 to 1.2 V, vicm 0.5 to 0.8 V, X 0.5 to 1.1 V
vsweep sweep 0 0
bsignal signal 0 v=0.6+0.6*v(sweep)
bcommon common 0 v=0.5+0.3*v(sweep)
bxlevel xlevel 0 v=0.5+0.6*v(sweep)
vrest rest 0 0.9

* Phase 2 copy: input and Q gates, P to vicm
* Both mode bits are high in the two DC copies, so that C1b's and C2b's switches are measured beside
* R's and Q's. The mode gates are probed in the phase-1 copy, where X sweeps 0.5 to 1.1 V.
vp2_phi1 p2_phi1 0 0
vp2_phi1a p2_phi1a 0 0
vp2_phi2 p2_phi2 0 {dvdd}
vp2_phi2a p2_phi2a 0 {dvdd}
vp2_phi2h p2_phi2h 0 {dvdd}
vp2_rp p2_rp signal {delta}
vp2_rn p2_rn signal {delta}
vp2_qp p2_qp signal {delta}
vp2_qn p2_qn signal {delta}
vp2_pp p2_pp common {delta}
vp2_pn p2_pn common {delta}
vp2_r8p p2_r8p signal {delta}
vp2_r8n p2_r8n signal {delta}
vp2_q2p p2_q2p signal {delta}
vp2_q2n p2_q2n signal {delta}
xphase2 dvdd dvss avdd avss signal signal p2_rp p2_rn p2_qp p2_qn p2_pp p2_pn common common signal signal common
+ p2_phi1 p2_phi1a p2_phi2 p2_phi2a p2_phi2h p2_p1 p2_p1b p2_p2 p2_p2b
+ p2_r8p p2_r8n common common p2_q2p p2_q2n common common dvdd dvdd switches

* Phase 1 copy: R and Q to vicm, P to X
vp1_phi1 p1_phi1 0 {dvdd}
vp1_phi1a p1_phi1a 0 {dvdd}
vp1_phi2 p1_phi2 0 0
vp1_phi2a p1_phi2a 0 0
vp1_phi2h p1_phi2h 0 0
vp1_rp p1_rp common {delta}
vp1_rn p1_rn common {delta}
vp1_qp p1_qp common {delta}
vp1_qn p1_qn common {delta}
vp1_pp p1_pp xlevel {delta}
vp1_pn p1_pn xlevel {delta}
vp1_r8p p1_r8p common {delta}
vp1_r8n p1_r8n common {delta}
vp1_t8p p1_t8p xlevel {delta}
vp1_t8n p1_t8n xlevel {delta}
vp1_q2p p1_q2p common {delta}
vp1_q2n p1_q2n common {delta}
vp1_t2p p1_t2p xlevel {delta}
vp1_t2n p1_t2n xlevel {delta}
xphase1 dvdd dvss avdd avss rest rest p1_rp p1_rn p1_qp p1_qn p1_pp p1_pn xlevel xlevel rest rest common
+ p1_phi1 p1_phi1a p1_phi2 p1_phi2a p1_phi2h p1_p1 p1_p1b p1_p2 p1_p2b
+ p1_r8p p1_r8n p1_t8p p1_t8n p1_q2p p1_q2n p1_t2p p1_t2n dvdd dvdd switches

* Clocked copy with the array: phases from kit buffers with 1 ns input edges
* Reset until 100 ns, phase 1 to 475 ns, phase 2 from 537.5 ns, and phi2h hands over to phi1 at 1100 ns.
vclocked_vicm clocked_vicm 0 0.65
vclocked_in clocked_in 0 0.9
vmeter_xp clocked_xp clocked_vicm 0
vmeter_xn clocked_xn clocked_vicm 0
vmeter_outp clocked_outp clocked_in 0
vmeter_outn clocked_outn clocked_in 0
vsource_phi1 source_phi1 0 pwl(0 {dvdd} 475n {dvdd} 476n 0 1100n 0 1101n {dvdd})
vsource_phi1a source_phi1a 0 pwl(0 {dvdd} 412.5n {dvdd} 413.5n 0 1100n 0 1101n {dvdd})
vsource_phi2 source_phi2 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 537.5n 0 538.5n {dvdd} 975n {dvdd} 976n 0)
vsource_phi2h source_phi2h 0 pwl(0 0 537.5n 0 538.5n {dvdd} 1100n {dvdd} 1101n 0)
vsource_phi2a source_phi2a 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 537.5n 0 538.5n {dvdd} 912.5n {dvdd} 913.5n 0)
xbuffer_phi1 source_phi1 dvss dvss dvdd dvdd clocked_phi1 sky130_fd_sc_hd__buf_1
xbuffer_phi1a source_phi1a dvss dvss dvdd dvdd clocked_phi1a sky130_fd_sc_hd__buf_1
xbuffer_phi2 source_phi2 dvss dvss dvdd dvdd clocked_phi2 sky130_fd_sc_hd__buf_1
xbuffer_phi2a source_phi2a dvss dvss dvdd dvdd clocked_phi2a sky130_fd_sc_hd__buf_1
xbuffer_phi2h source_phi2h dvss dvss dvdd dvdd clocked_phi2h sky130_fd_sc_hd__buf_1
xclocked dvdd dvss avdd avss clocked_in clocked_in clocked_rp clocked_rn clocked_qp clocked_qn clocked_pp clocked_pn
+ clocked_xp clocked_xn clocked_in clocked_in clocked_vicm
+ clocked_phi1 clocked_phi1a clocked_phi2 clocked_phi2a clocked_phi2h clocked_p1 clocked_p1b clocked_p2 clocked_p2b
+ clocked_r8p clocked_r8n clocked_t8p clocked_t8n clocked_q2p clocked_q2n clocked_t2p clocked_t2n dvss dvss switches
xarray clocked_rp clocked_rn clocked_qp clocked_qn clocked_pp clocked_pn clocked_xp clocked_xn
+ clocked_outp clocked_outn clocked_r8p clocked_r8n clocked_t8p clocked_t8n clocked_q2p clocked_q2n
+ clocked_t2p clocked_t2n caparray

* CMFB switch gates on the handed-over phases
xload_p1_a 0 clocked_p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p1_b 0 clocked_p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p1_c 0 clocked_p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p1_d 0 clocked_p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p1b_a avdd clocked_p1b avdd avdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p1b_b avdd clocked_p1b avdd avdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p2_a 0 clocked_p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p2_b 0 clocked_p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p2_c 0 clocked_p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p2_d 0 clocked_p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p2b_a avdd clocked_p2b avdd avdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p2b_b avdd clocked_p2b avdd avdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Sweep with the probe offset of each sign
save vp2_rp#branch vp2_rn#branch vp2_qp#branch vp2_qn#branch vp2_pp#branch vp2_pn#branch
+ vp1_rp#branch vp1_rn#branch vp1_qp#branch vp1_qn#branch vp1_pp#branch vp1_pn#branch
+ vp2_r8p#branch vp2_r8n#branch vp2_q2p#branch vp2_q2n#branch vp1_r8p#branch vp1_r8n#branch
+ vp1_t8p#branch vp1_t8n#branch vp1_q2p#branch vp1_q2n#branch vp1_t2p#branch vp1_t2n#branch
dc vsweep 0 1 0.01
alterparam delta=-1m
reset
dc vsweep 0 1 0.01
alterparam delta=1m
reset

* Convert to on-resistance in kOhm
* The two offsets cancel the leakage of the switches that are off.
let ron_rp = 2e-3 / (dc2.vp2_rp#branch - dc1.vp2_rp#branch) / 1e3
let ron_rn = 2e-3 / (dc2.vp2_rn#branch - dc1.vp2_rn#branch) / 1e3
let ron_qp = 2e-3 / (dc2.vp2_qp#branch - dc1.vp2_qp#branch) / 1e3
let ron_qn = 2e-3 / (dc2.vp2_qn#branch - dc1.vp2_qn#branch) / 1e3
let ron_pvp = 2e-3 / (dc2.vp2_pp#branch - dc1.vp2_pp#branch) / 1e3
let ron_pvn = 2e-3 / (dc2.vp2_pn#branch - dc1.vp2_pn#branch) / 1e3
let ron_rvp = 2e-3 / (dc2.vp1_rp#branch - dc1.vp1_rp#branch) / 1e3
let ron_rvn = 2e-3 / (dc2.vp1_rn#branch - dc1.vp1_rn#branch) / 1e3
let ron_qvp = 2e-3 / (dc2.vp1_qp#branch - dc1.vp1_qp#branch) / 1e3
let ron_qvn = 2e-3 / (dc2.vp1_qn#branch - dc1.vp1_qn#branch) / 1e3
let ron_pxp = 2e-3 / (dc2.vp1_pp#branch - dc1.vp1_pp#branch) / 1e3
let ron_pxn = 2e-3 / (dc2.vp1_pn#branch - dc1.vp1_pn#branch) / 1e3
let ron_r8p = 2e-3 / (dc2.vp2_r8p#branch - dc1.vp2_r8p#branch) / 1e3
let ron_r8n = 2e-3 / (dc2.vp2_r8n#branch - dc1.vp2_r8n#branch) / 1e3
let ron_q2p = 2e-3 / (dc2.vp2_q2p#branch - dc1.vp2_q2p#branch) / 1e3
let ron_q2n = 2e-3 / (dc2.vp2_q2n#branch - dc1.vp2_q2n#branch) / 1e3
let ron_r8vp = 2e-3 / (dc2.vp1_r8p#branch - dc1.vp1_r8p#branch) / 1e3
let ron_r8vn = 2e-3 / (dc2.vp1_r8n#branch - dc1.vp1_r8n#branch) / 1e3
let ron_q2vp = 2e-3 / (dc2.vp1_q2p#branch - dc1.vp1_q2p#branch) / 1e3
let ron_q2vn = 2e-3 / (dc2.vp1_q2n#branch - dc1.vp1_q2n#branch) / 1e3
let ron_t8p = 2e-3 / (dc2.vp1_t8p#branch - dc1.vp1_t8p#branch) / 1e3
let ron_t8n = 2e-3 / (dc2.vp1_t8n#branch - dc1.vp1_t8n#branch) / 1e3
let ron_t2p = 2e-3 / (dc2.vp1_t2p#branch - dc1.vp1_t2p#branch) / 1e3
let ron_t2n = 2e-3 / (dc2.vp1_t2n#branch - dc1.vp1_t2n#branch) / 1e3

* Take the worst of each kind
let rp_worst = vecmax(ron_rp)
let rn_worst = vecmax(ron_rn)
let qp_worst = vecmax(ron_qp)
let qn_worst = vecmax(ron_qn)
let rvp_worst = vecmax(ron_rvp)
let rvn_worst = vecmax(ron_rvn)
let qvp_worst = vecmax(ron_qvp)
let qvn_worst = vecmax(ron_qvn)
let pvp_worst = vecmax(ron_pvp)
let pvn_worst = vecmax(ron_pvn)
let pxp_worst = vecmax(ron_pxp)
let pxn_worst = vecmax(ron_pxn)
* P to X conducts in phase 1 alone, with X near vicm, so it also gets a figure over 0.5 to 0.8 V.
let pxp_vicm = ron_pxp[0,50]
let pxn_vicm = ron_pxn[0,50]
let pxp_phase1 = vecmax(pxp_vicm)
let pxn_phase1 = vecmax(pxn_vicm)
* The mode gates see X from vicm (0.5 V) up to its phase-2 level, at most 0.9 V.
let t8p_x = ron_t8p[0,66]
let t8n_x = ron_t8n[0,66]
let t2p_x = ron_t2p[0,66]
let t2n_x = ron_t2n[0,66]
let t8_worst_p = vecmax(t8p_x)
let t8_worst_n = vecmax(t8n_x)
let t2_worst_p = vecmax(t2p_x)
let t2_worst_n = vecmax(t2n_x)
let r8_worst_p = vecmax(ron_r8p)
let r8_worst_n = vecmax(ron_r8n)
let q2_worst_p = vecmax(ron_q2p)
let q2_worst_n = vecmax(ron_q2n)
compose mode8_set values $&t8_worst_p $&t8_worst_n
compose mode2_set values $&t2_worst_p $&t2_worst_n
compose added_tg_set values $&r8_worst_p $&r8_worst_n $&q2_worst_p $&q2_worst_n
let r8v_worst_p = vecmax(ron_r8vp)
let r8v_worst_n = vecmax(ron_r8vn)
let q2v_worst_p = vecmax(ron_q2vp)
let q2v_worst_n = vecmax(ron_q2vn)
compose added_vicm_set values $&r8v_worst_p $&r8v_worst_n $&q2v_worst_p $&q2v_worst_n
let mode8_worst = vecmax(mode8_set)
let mode2_worst = vecmax(mode2_set)
let added_tg_worst = vecmax(added_tg_set)
let added_vicm_worst = vecmax(added_vicm_set)
* C1b's 2 pF and C2b's 0.5 pF behind their mode gates
let mode8_rc_ns = mode8_worst * 2
let mode2_rc_ns = mode2_worst * 0.5
compose input_set values $&rp_worst $&rn_worst
compose q_set values $&qp_worst $&qn_worst
compose tg_set values $&rp_worst $&rn_worst $&qp_worst $&qn_worst $&added_tg_worst
compose vicm_set values $&rvp_worst $&rvn_worst $&qvp_worst $&qvn_worst $&added_vicm_worst
compose pvicm_set values $&pvp_worst $&pvn_worst
compose px_set values $&pxp_worst $&pxn_worst
compose px_phase1_set values $&pxp_phase1 $&pxn_phase1
let input_worst = vecmax(input_set)
let q_worst = vecmax(q_set)
let tg_worst = vecmax(tg_set)
let vicm_worst = vecmax(vicm_set)
let pvicm_worst = vecmax(pvicm_set)
let px_worst = vecmax(px_set)
let px_phase1_worst = vecmax(px_phase1_set)

* Every resistance must be positive and finite
let least_a = vecmin(ron_rp) * vecmin(ron_rn) * vecmin(ron_qp) * vecmin(ron_qn)
let least_b = vecmin(ron_pvp) * vecmin(ron_pvn) * vecmin(ron_rvp) * vecmin(ron_rvn)
let least_c = vecmin(ron_qvp) * vecmin(ron_qvn) * vecmin(ron_pxp) * vecmin(ron_pxn)
let least_d = vecmin(ron_r8p) * vecmin(ron_r8n) * vecmin(ron_q2p) * vecmin(ron_q2n)
let least_e = vecmin(ron_r8vp) * vecmin(ron_r8vn) * vecmin(ron_q2vp) * vecmin(ron_q2vn)
let least_f = vecmin(ron_t8p) * vecmin(ron_t8n) * vecmin(ron_t2p) * vecmin(ron_t2n)
let valid = least_a gt 0 and least_b gt 0 and least_c gt 0 and tg_worst lt 1e6
let valid = valid and least_d gt 0 and least_e gt 0 and least_f gt 0
if valid
  echo "ron_max_kohm = $&tg_worst"
  echo "ron_input_kohm = $&input_worst"
  echo "ron_q_kohm = $&q_worst"
  echo "ron_vicm_kohm = $&vicm_worst"
  echo "ron_p_vicm_kohm = $&pvicm_worst"
  echo "ron_p_x_kohm = $&px_worst"
  echo "ron_p_x_phase1_kohm = $&px_phase1_worst"
  echo "ron_mode8_kohm = $&mode8_worst"
  echo "ron_mode2_kohm = $&mode2_worst"
  echo "mode8_rc_ns = $&mode8_rc_ns"
  echo "mode2_rc_ns = $&mode2_rc_ns"
else
  echo "on-resistance sweep gave a non-positive conductance: no figures"
end

* Run one sample of the phases
save clocked_phi1 clocked_phi2 clocked_phi1a clocked_phi2a clocked_phi2h clocked_p1 clocked_p1b clocked_p2 clocked_p2b
+ xclocked.p1a xclocked.p2a xclocked.p2h xclocked.p2hb xclocked.p1vicm vmeter_xp#branch vmeter_outp#branch dvdd
+ clocked_rp clocked_rn clocked_qp clocked_qn clocked_pp clocked_pn clocked_vicm
+ clocked_r8p clocked_r8n clocked_t8p clocked_t8n clocked_q2p clocked_q2n clocked_t2p clocked_t2n
option noinit
tran 0.05n 1150n
let half = v(dvdd)[0] / 2

* Find every driver edge
let t_phi1_fall = -1
let t_phi2h_rise = -1
let t_phi2h_fall = -1
let t_p1_fall = -1
let t_p1b_rise = -1
let t_p1_rise = -1
let t_p1b_fall = -1
let t_p2h_rise = -1
let t_p2hb_fall = -1
let t_p2h_fall = -1
let t_p2hb_rise = -1
let t_p1a_fall = -1
let t_p2a_fall = -1
let t_p1vicm_rise = -1
meas tran t_phi1_fall when v(clocked_phi1)=$&half fall=1
meas tran t_phi2h_rise when v(clocked_phi2h)=$&half rise=1
meas tran t_phi2h_fall when v(clocked_phi2h)=$&half fall=1
meas tran t_p1_fall when v(clocked_p1)=$&half fall=1
meas tran t_p1b_rise when v(clocked_p1b)=$&half rise=1
meas tran t_p1_rise when v(clocked_p1)=$&half rise=1
meas tran t_p1b_fall when v(clocked_p1b)=$&half fall=1
meas tran t_p2h_rise when v(xclocked.p2h)=$&half rise=1
meas tran t_p2hb_fall when v(xclocked.p2hb)=$&half fall=1
meas tran t_p2h_fall when v(xclocked.p2h)=$&half fall=1
meas tran t_p2hb_rise when v(xclocked.p2hb)=$&half rise=1
meas tran t_p1a_fall when v(xclocked.p1a)=$&half fall=1
meas tran t_p2a_fall when v(xclocked.p2a)=$&half fall=2
meas tran t_p1vicm_rise when v(xclocked.p1vicm)=$&half rise=1

let found = t_phi1_fall gt 0 and t_phi2h_rise gt 0 and t_phi2h_fall gt 0 and t_p1_fall gt 0
let found = found and t_p1b_rise gt 0 and t_p1_rise gt 0 and t_p1b_fall gt 0 and t_p2h_rise gt 0
let found = found and t_p2hb_fall gt 0 and t_p2h_fall gt 0 and t_p2hb_rise gt 0
let found = found and t_p1a_fall gt 0 and t_p2a_fall gt 0 and t_p1vicm_rise gt 0
if found
  let skew_a = abs(t_p1_fall - t_p1b_rise) * 1e12
  let skew_b = abs(t_p1_rise - t_p1b_fall) * 1e12
  let skew_c = abs(t_p2h_rise - t_p2hb_fall) * 1e12
  let skew_d = abs(t_p2h_fall - t_p2hb_rise) * 1e12
  compose skew_set values $&skew_a $&skew_b $&skew_c $&skew_d
  let skew_ps = vecmax(skew_set)
  let delay_a = (t_p1_fall - t_phi1_fall) * 1e9
  let delay_b = (t_p2h_rise - t_phi2h_rise) * 1e9
  let delay_c = (t_p2h_fall - t_phi2h_fall) * 1e9
  compose delay_set values $&delay_a $&delay_b $&delay_c
  let delay_ns = vecmax(delay_set)
  let gap_ns = (t_p2h_rise - t_p1_fall) * 1e9
  echo "driver_skew_ps = $&skew_ps"
  echo "driver_delay_ns = $&delay_ns"
  echo "phase_gap_ns = $&gap_ns"

* Time from the fall of p2h and the rise of p2hb to the rise of p1vicm at the hand-over to vicm
  let handover_n_ps = (t_p1vicm_rise - t_p2h_fall) * 1e12
  let handover_p_ps = (t_p1vicm_rise - t_p2hb_rise) * 1e12
  echo "handover_nmos_ps = $&handover_n_ps"
  echo "handover_pmos_ps = $&handover_p_ps"

* Integrate the charge that each P switch leaves on X and on P
* X is held at vicm, and P is read through C4 into the held output. Electrons count negative.
  let x_from = t_p1a_fall - 5e-9
  let x_to = t_p1a_fall + 40e-9
  let p_from = t_p2a_fall - 5e-9
  let p_to = t_p2a_fall + 40e-9
  let charge_x = 1
  let charge_p = 1
  meas tran charge_x integ vmeter_xp#branch from=$&x_from to=$&x_to
  meas tran charge_p integ vmeter_outp#branch from=$&p_from to=$&p_to
  if abs(charge_x) lt 1e-12 and abs(charge_p) lt 1e-12
    let inject_x_fc = charge_x * 1e15
    let inject_p_fc = charge_p * 1e15
    echo "inject_x_fc = $&inject_x_fc"
    echo "inject_p_fc = $&inject_p_fc"
  end
else
  echo "a driver edge was not found: no timing or injection figures"
end

* Check that reset rests every plate on vicm
let rest_rp = abs(v(clocked_rp) - v(clocked_vicm))
let rest_rn = abs(v(clocked_rn) - v(clocked_vicm))
let rest_qp = abs(v(clocked_qp) - v(clocked_vicm))
let rest_qn = abs(v(clocked_qn) - v(clocked_vicm))
let rest_pp = abs(v(clocked_pp) - v(clocked_vicm))
let rest_pn = abs(v(clocked_pn) - v(clocked_vicm))
let rest_worst = -1
meas tran rest_worst max rest_rp from=80n to=95n
let rest_mv = rest_worst * 1e3
compose rest_set values $&rest_mv
let rest_r8p = abs(v(clocked_r8p) - v(clocked_vicm))
let rest_r8n = abs(v(clocked_r8n) - v(clocked_vicm))
let rest_t8p = abs(v(clocked_t8p) - v(clocked_vicm))
let rest_t8n = abs(v(clocked_t8n) - v(clocked_vicm))
let rest_q2p = abs(v(clocked_q2p) - v(clocked_vicm))
let rest_q2n = abs(v(clocked_q2n) - v(clocked_vicm))
let rest_t2p = abs(v(clocked_t2p) - v(clocked_vicm))
let rest_t2n = abs(v(clocked_t2n) - v(clocked_vicm))
foreach plate rest_rn rest_qp rest_qn rest_pp rest_pn rest_r8p rest_r8n rest_t8p rest_t8n rest_q2p rest_q2n rest_t2p rest_t2n
  let plate_worst = -1
  meas tran plate_worst max $plate from=80n to=95n
  let plate_mv = plate_worst * 1e3
  compose rest_set values $&rest_set $&plate_mv
end
let reset_error_mv = vecmax(rest_set)
if vecmin(rest_set) ge 0
  echo "reset_error_mv = $&reset_error_mv"
end
.endc

.end
