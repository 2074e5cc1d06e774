* Howcap noise bench
.param gain=4
.param treset=250n
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vgain gainvalue 0 {gain}

* Zero differential input at 0.9 V
* .noise stops with a false convergence error when its input source has no AC value.
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5

* DC-only paths for X and vcmfb
* X touches only capacitors and open switches, so its common mode takes the transient's value and its
* differential mode closes the amplifier's loop at DC through beta2. vcmfb follows the CMFB's own
* steady state, vcmb plus the output common mode less the input's. The paths are switched out during
* the transient, where a 1e9 H inductor would carry its initial current throughout.
Vdcpath dcpath 0 dc 1 pwl(0 0 1 0)
.model dcpath_switch sw vt=0.5 vh=0 ron=1 roff=1e15
Vxcm xcm 0 dc 0.7
Bxp xdcp 0 v = v(xcm) + 0.09 * (v(outp) - v(outn))
Bxn xdcn 0 v = v(xcm) - 0.09 * (v(outp) - v(outn))
Sxp xdcp xswp dcpath 0 dcpath_switch
Sxn xdcn xswn dcpath 0 dcpath_switch
Lxp xswp xp 1e9
Lxn xswn xn 1e9
* In phase 1 the refresh capacitors are away and the sense capacitors alone hold vcmfb, so the
* output common mode sits off the phase-2 law. cmshift carries that offset from the transient.
Vcmshift cmshift 0 dc 0
Bcmfb cmfbdc 0 v = v(xdut.vcmb) + (v(outp) + v(outn)) / 2 - (v(inp) + v(inn)) / 2 + v(cmshift)
Scmfb cmfbdc cmfbsw dcpath 0 dcpath_switch
Lcmfb cmfbsw vcmfb 1e9

* DC-only paths for P, closed only in the operating points in which P floats
Vpdcpath pdcpath 0 dc 0
Vppdc ppdc 0 dc 0.7
Vpndc pndc 0 dc 0.7
Spp ppdc ppsw pdcpath 0 dcpath_switch
Spn pndc pnsw pdcpath 0 dcpath_switch
Lpp ppsw xdut.pp 1e9
Lpn pnsw xdut.pn 1e9

* Probe currents into X for its capacitance, off except in the AC runs
Iprobep 0 xp dc 0 ac 0
Iproben xn 0 dc 0 ac 0

* Charge held on X when phi1a opens, referred to the input through C1
* The weights of X (C on X over C1) and of Q (C2 over C1) are set from AC runs before the noise run.
Vweightx weightx 0 dc 1
Vweightq weightq 0 dc 0.25
Bcharge charge 0 v = v(weightx) * (v(xp) - v(xn)) - (v(xdut.rp) - v(xdut.rn)) - v(weightq) * (v(xdut.qp) - v(xdut.qn))

.options reltol=1e-4 method=gear

.control
set num_threads=1
let nominal = @vgain[dc]
save v(xp) v(xn) v(outp) v(outn) v(vcmfb) v(xdut.pp) v(xdut.pn) v(xdut.vcmb) v(inp) v(inn)
tran 0.5n 8.22u 0 2n

* Read the eighth sample before phi1a opens, in cycle 6 with P open, and at the strobe
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let xp_0 = -1e3
let xn_0 = -1e3
let outp_0 = -1e3
let outn_0 = -1e3
let cmfb_0 = -1e3
let vcmb_0 = -1e3
let inp_0 = -1e3
let inn_0 = -1e3
let xp_1 = -1e3
let xn_1 = -1e3
let outp_1 = -1e3
let outn_1 = -1e3
let cmfb_1 = -1e3
let xp_2 = -1e3
let xn_2 = -1e3
let outp_2 = -1e3
let outn_2 = -1e3
let cmfb_2 = -1e3
let pp_1 = -1e3
let pn_1 = -1e3
let pp_2 = -1e3
let pn_2 = -1e3
meas tran xp_0 find v(xp) at=7.650u
meas tran xn_0 find v(xn) at=7.650u
meas tran outp_0 find v(outp) at=7.650u
meas tran outn_0 find v(outn) at=7.650u
meas tran cmfb_0 find v(vcmfb) at=7.650u
meas tran vcmb_0 find v(xdut.vcmb) at=7.650u
meas tran inp_0 find v(inp) at=7.650u
meas tran inn_0 find v(inn) at=7.650u
meas tran xp_1 find v(xp) at=7.680u
meas tran xn_1 find v(xn) at=7.680u
meas tran outp_1 find v(outp) at=7.680u
meas tran outn_1 find v(outn) at=7.680u
meas tran cmfb_1 find v(vcmfb) at=7.680u
meas tran xp_2 find v(xp) at=8.1878u
meas tran xn_2 find v(xn) at=8.1878u
meas tran outp_2 find v(outp) at=8.1878u
meas tran outn_2 find v(outn) at=8.1878u
meas tran cmfb_2 find v(vcmfb) at=8.1878u
meas tran pp_1 find v(xdut.pp) at=7.680u
meas tran pn_1 find v(xdut.pn) at=7.680u
meas tran pp_2 find v(xdut.pp) at=8.1878u
meas tran pn_2 find v(xdut.pn) at=8.1878u
let read = vector(22)
let read[19] = vcmb_0
let read[20] = inp_0
let read[21] = inn_0
let read[0] = xp_0
let read[1] = xn_0
let read[2] = outp_0
let read[3] = outn_0
let read[4] = cmfb_0
let read[5] = xp_1
let read[6] = xn_1
let read[7] = outp_1
let read[8] = outn_1
let read[9] = cmfb_1
let read[10] = xp_2
let read[11] = xn_2
let read[12] = outp_2
let read[13] = outn_2
let read[14] = cmfb_2
let read[15] = pp_1
let read[16] = pn_1
let read[17] = pp_2
let read[18] = pn_2
if vecmin(read) < -1e2
  echo "transient states not read"
  quit 1
end
let common_0 = (xp_0 + xn_0) / 2
let common_1 = (xp_1 + xn_1) / 2
let common_2 = (xp_2 + xn_2) / 2
let cmshift_0 = cmfb_0 - vcmb_0 - (outp_0 + outn_0) / 2 + (inp_0 + inn_0) / 2
echo "phase 1 cmfb offset: $&cmshift_0"
set cmshift_0 = "$&cmshift_0"
set xp_0 = "$&xp_0"
set xn_0 = "$&xn_0"
set outp_0 = "$&outp_0"
set outn_0 = "$&outn_0"
set cmfb_0 = "$&cmfb_0"
set common_0 = "$&common_0"
set xp_1 = "$&xp_1"
set xn_1 = "$&xn_1"
set outp_1 = "$&outp_1"
set outn_1 = "$&outn_1"
set cmfb_1 = "$&cmfb_1"
set common_1 = "$&common_1"
set xp_2 = "$&xp_2"
set xn_2 = "$&xn_2"
set outp_2 = "$&outp_2"
set outn_2 = "$&outn_2"
set cmfb_2 = "$&cmfb_2"
set common_2 = "$&common_2"
set pp_1 = "$&pp_1"
set pn_1 = "$&pn_1"
set pp_2 = "$&pp_2"
set pn_2 = "$&pn_2"
delete all


* Make the source resistors noisy, since the fixture leaves them silent for the other benches
alter rsourcep noisy=1
alter rsourcen noisy=1

* Phase 2 at the strobe: phi2 and phi2h closed, phi2a open and P floating
alter vunit1 dc = 0
alter vunit1a dc = 0
alter vunit2 dc = 1
alter vunit2a dc = 0
alter vunit2h dc = 1
alter vxcm dc = $common_2
alter vpdcpath dc = 1
alter vppdc dc = $pp_2
alter vpndc dc = $pn_2

* Shunt every node to ground, trying 1e11, 1e10 and 1e9 Ohm in turn
* Gmin and source stepping miss at some corners and then fall back on a false point, so the first
* shunt whose point lies within 20 mV of the transient is kept.
echo "phase 2 transient: xp $xp_2 xn $xn_2 outp $outp_2 outn $outn_2 vcmfb $cmfb_2"
foreach shunt 1e11 1e10 1e9
  option rshunt=$shunt
  op
  let deviation = vector(5)
  let deviation[0] = abs(v(xp) - $xp_2)
  let deviation[1] = abs(v(xn) - $xn_2)
  let deviation[2] = abs(v(outp) - $outp_2)
  let deviation[3] = abs(v(outn) - $outn_2)
  let deviation[4] = abs(v(vcmfb) - $cmfb_2)
  let worst = vecmax(deviation) * 1000
  echo "phase 2 op point, rshunt $shunt: xp $&v(xp) xn $&v(xn) outp $&v(outp) outn $&v(outn) vcmfb $&v(vcmfb)"
  if worst <= 20
    break
  end
end
echo "op_error_phi2_mv = $&worst"
if worst > 20
  echo "phase-2 operating point lies more than 20 mV from the transient"
  quit 1
end

* Take the closed-loop gain from the input and C2 from a current into X, both at 10 kHz
ac lin 1 10k 10k
let closed_loop = mag(v(outp) - v(outn))
set closed_loop = "$&closed_loop"
alter vsp acmag = 0
alter vsn acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac lin 1 10k 10k
let feedback_cap = 2 / (2 * pi * 1e4 * mag(v(outp) - v(outn)))
set feedback_cap = "$&feedback_cap"

* Take every capacitance on X from a current into X in cycle 6, with P open and the OTA open loop
alter vunit1 dc = 1
alter vunit2 dc = 0
alter vunit2h dc = 0
alter vxcm dc = $common_1
alter vppdc dc = $pp_1
alter vpndc dc = $pn_1
ac lin 1 1meg 1meg
let total_cap = 2 / (2 * pi * 1e6 * mag(v(xp) - v(xn)))
let closed_loop = $closed_loop
let feedback_cap = $feedback_cap
let input_cap = closed_loop * feedback_cap
alter iprobep acmag = 0
alter iproben acmag = 0
alter vsp acmag = 0.5
alter vsn acmag = -0.5

* Reject a mode that does not give the nominal gain
let x_weight = total_cap / input_cap
let q_weight = feedback_cap / input_cap
let c1_pf = input_cap * 1e12
let c2_pf = feedback_cap * 1e12
let x_pf = total_cap * 1e12
echo "referral: gain=$&closed_loop c1_pf=$&c1_pf c2_pf=$&c2_pf x_pf=$&x_pf x_weight=$&x_weight"
if abs(closed_loop / nominal - 1) > 0.02
  echo "closed-loop gain $&closed_loop is not the nominal $&nominal"
  quit 1
end
echo "closed_loop_gain = $&closed_loop"
echo "x_weight = $&x_weight"
alter vweightx dc = $&x_weight
alter vweightq dc = $&q_weight

* Phase 2 noise at the strobe
alter vunit1 dc = 0
alter vunit2 dc = 1
alter vunit2h dc = 1
alter vxcm dc = $common_2
alter vppdc dc = $pp_2
alter vpndc dc = $pn_2
noise v(outp, outn) vsp dec 20 1k 10G
setplot previous
wrdata noise_phi2.txt onoise_spectrum

* Phase 1: phi1 and phi1a closed
alter vunit1 dc = 1
alter vunit1a dc = 1
alter vunit2 dc = 0
alter vunit2a dc = 0
alter vunit2h dc = 0
alter vxcm dc = $common_0
alter vpdcpath dc = 0
alter vcmshift dc = $cmshift_0

* Shunt every node to ground, trying 1e11, 1e10 and 1e9 Ohm in turn
* Gmin and source stepping miss at some corners and then fall back on a false point, so the first
* shunt whose point lies within 20 mV of the transient is kept.
echo "phase 1 transient: xp $xp_0 xn $xn_0 outp $outp_0 outn $outn_0 vcmfb $cmfb_0"
foreach shunt 1e11 1e10 1e9
  option rshunt=$shunt
  op
  let deviation = vector(5)
  let deviation[0] = abs(v(xp) - $xp_0)
  let deviation[1] = abs(v(xn) - $xn_0)
  let deviation[2] = abs(v(outp) - $outp_0)
  let deviation[3] = abs(v(outn) - $outn_0)
  let deviation[4] = abs(v(vcmfb) - $cmfb_0)
  let worst = vecmax(deviation) * 1000
  echo "phase 1 op point, rshunt $shunt: xp $&v(xp) xn $&v(xn) outp $&v(outp) outn $&v(outn) vcmfb $&v(vcmfb)"
  if worst <= 20
    break
  end
end
echo "op_error_phi1_mv = $&worst"
if worst > 20
  echo "phase-1 operating point lies more than 20 mV from the transient"
  quit 1
end
noise v(charge) vsp dec 20 1k 10G
setplot previous
wrdata noise_phi1.txt onoise_spectrum
.endc
.end
