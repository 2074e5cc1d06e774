* Howcap noise bench
.param treset=250n
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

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
Bcmfb cmfbdc 0 v = v(xdut.vcmb) + (v(outp) + v(outn)) / 2 - (v(inp) + v(inn)) / 2
Scmfb cmfbdc cmfbsw dcpath 0 dcpath_switch
Lcmfb cmfbsw vcmfb 1e9

* Charge of X in phase 1 referred to the input, with C1 = 4, C2 = 1 units and 0.25 pF of X parasitics
Bcharge charge 0 v = 1.3125 * (v(xp) - v(xn)) - (v(xdut.rp) - v(xdut.rn)) - 0.25 * (v(xdut.qp) - v(xdut.qn))

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(xp) v(xn) v(outp) v(outn) v(vcmfb)
tran 0.5n 8.22u 0 2n

* Read the eighth sample at the end of phase 1 (before phi1a opens) and of phase 2
meas tran xp_1 find v(xp) at=7.650u
meas tran xn_1 find v(xn) at=7.650u
meas tran outp_1 find v(outp) at=7.650u
meas tran outn_1 find v(outn) at=7.650u
meas tran cmfb_1 find v(vcmfb) at=7.650u
meas tran xp_2 find v(xp) at=8.212u
meas tran xn_2 find v(xn) at=8.212u
meas tran outp_2 find v(outp) at=8.212u
meas tran outn_2 find v(outn) at=8.212u
meas tran cmfb_2 find v(vcmfb) at=8.212u
let common_1 = (xp_1 + xn_1) / 2
let common_2 = (xp_2 + xn_2) / 2
set xp_1 = "$&xp_1"
set xn_1 = "$&xn_1"
set outp_1 = "$&outp_1"
set outn_1 = "$&outn_1"
set cmfb_1 = "$&cmfb_1"
set xp_2 = "$&xp_2"
set xn_2 = "$&xn_2"
set outp_2 = "$&outp_2"
set outn_2 = "$&outn_2"
set cmfb_2 = "$&cmfb_2"
set common_1 = "$&common_1"
set common_2 = "$&common_2"
delete all

* Phase 1: phi1 and phi1a closed
alter vunit1 dc = 1
alter vunit1a dc = 1
alter vunit2 dc = 0
alter vunit2a dc = 0
alter vunit2h dc = 0
alter vxcm dc = $common_1
op
let deviation = vector(5)
let deviation[0] = abs(v(xp) - $xp_1)
let deviation[1] = abs(v(xn) - $xn_1)
let deviation[2] = abs(v(outp) - $outp_1)
let deviation[3] = abs(v(outn) - $outn_1)
let deviation[4] = abs(v(vcmfb) - $cmfb_1)
let worst = vecmax(deviation) * 1000
echo "phase 1 transient: xp $xp_1 xn $xn_1 outp $outp_1 outn $outn_1 vcmfb $cmfb_1"
echo "phase 1 op point:  xp $&v(xp) xn $&v(xn) outp $&v(outp) outn $&v(outn) vcmfb $&v(vcmfb)"
echo "op_error_phi1_mv = $&worst"
if worst <= 20
  noise v(charge) vsp dec 20 1k 10G
  setplot previous
  wrdata noise_phi1.txt onoise_spectrum
else
  echo "phase-1 operating point lies more than 20 mV from the transient"
end

* Phase 2: phi2 and phi2a closed
alter vunit1 dc = 0
alter vunit1a dc = 0
alter vunit2 dc = 1
alter vunit2a dc = 1
alter vunit2h dc = 1
alter vxcm dc = $common_2
op
let deviation = vector(5)
let deviation[0] = abs(v(xp) - $xp_2)
let deviation[1] = abs(v(xn) - $xn_2)
let deviation[2] = abs(v(outp) - $outp_2)
let deviation[3] = abs(v(outn) - $outn_2)
let deviation[4] = abs(v(vcmfb) - $cmfb_2)
let worst = vecmax(deviation) * 1000
echo "phase 2 transient: xp $xp_2 xn $xn_2 outp $outp_2 outn $outn_2 vcmfb $cmfb_2"
echo "phase 2 op point:  xp $&v(xp) xn $&v(xn) outp $&v(outp) outn $&v(outn) vcmfb $&v(vcmfb)"
echo "op_error_phi2_mv = $&worst"
if worst <= 20
  noise v(outp, outn) vsp dec 20 1k 10G
  setplot previous
  wrdata noise_phi2.txt onoise_spectrum
else
  echo "phase-2 operating point lies more than 20 mV from the transient"
end
.endc
.end
