v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switches and phase drivers} -1000 -760 0 0 0.6 0.6 {}
C {iopin.sym} -1000 -560 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -1000 -530 0 0 {name=p2 lab=dvss}
C {iopin.sym} -1000 -500 0 0 {name=p3 lab=avdd}
C {iopin.sym} -1000 -470 0 0 {name=p4 lab=avss}
C {ipin.sym} -1000 -440 0 0 {name=p5 lab=inp}
C {ipin.sym} -1000 -410 0 0 {name=p6 lab=inn}
C {iopin.sym} -1000 -380 0 0 {name=p7 lab=rp}
C {iopin.sym} -1000 -350 0 0 {name=p8 lab=rn}
C {iopin.sym} -1000 -320 0 0 {name=p9 lab=qp}
C {iopin.sym} -1000 -290 0 0 {name=p10 lab=qn}
C {iopin.sym} -1000 -260 0 0 {name=p11 lab=pp}
C {iopin.sym} -1000 -230 0 0 {name=p12 lab=pn}
C {iopin.sym} -1000 -200 0 0 {name=p13 lab=xp}
C {iopin.sym} -1000 -170 0 0 {name=p14 lab=xn}
C {ipin.sym} -1000 -140 0 0 {name=p15 lab=outp}
C {ipin.sym} -1000 -110 0 0 {name=p16 lab=outn}
C {ipin.sym} -1000 -80 0 0 {name=p17 lab=vicm}
C {ipin.sym} -1000 -50 0 0 {name=p18 lab=phi1}
C {ipin.sym} -1000 -20 0 0 {name=p19 lab=phi1a}
C {ipin.sym} -1000 10 0 0 {name=p20 lab=phi2}
C {ipin.sym} -1000 40 0 0 {name=p21 lab=phi2a}
C {ipin.sym} -1000 70 0 0 {name=p26 lab=phi2h}
C {opin.sym} -1000 100 0 0 {name=p22 lab=p1}
C {opin.sym} -1000 130 0 0 {name=p23 lab=p1b}
C {opin.sym} -1000 160 0 0 {name=p24 lab=p2}
C {opin.sym} -1000 190 0 0 {name=p25 lab=p2b}
C {iopin.sym} -1000 220 0 0 {name=p27 lab=r8p}
C {iopin.sym} -1000 250 0 0 {name=p28 lab=r8n}
C {iopin.sym} -1000 280 0 0 {name=p29 lab=t8p}
C {iopin.sym} -1000 310 0 0 {name=p30 lab=t8n}
C {iopin.sym} -1000 340 0 0 {name=p31 lab=q2p}
C {iopin.sym} -1000 370 0 0 {name=p32 lab=q2n}
C {iopin.sym} -1000 400 0 0 {name=p33 lab=t2p}
C {iopin.sym} -1000 430 0 0 {name=p34 lab=t2n}
C {ipin.sym} -1000 460 0 0 {name=p35 lab=mode2}
C {ipin.sym} -1000 490 0 0 {name=p36 lab=mode8}

T {Side p} -100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=Mrp_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=p1vicm}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=rp}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=vicm}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=avss}
T {W/L 10/0.15 nf 2: at most 1.2 kOhm over vicm 0.5 to 0.8 V (ss_cold),
so R settles on C1 with tau 2.4 ns} 240 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=Mrp_in_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=p2h}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=rp}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -300 0 0 {name=Mrp_in_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 120 -300 0 0 {name=l9 lab=p2hb}
C {lab_pin.sym} 160 -330 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 160 -270 0 1 {name=l11 lab=rp}
C {lab_pin.sym} 160 -300 0 1 {name=l12 lab=avdd}
T {Input TG, n 10/0.15 nf 2 and p 20/0.35 nf 4, both lvt:
at most 1.3 kOhm over 0.6 to 1.2 V (ss_cold) against 3 kOhm} 240 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=Mqp_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=p1vicm}
C {lab_pin.sym} 20 -180 0 1 {name=l14 lab=qp}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=vicm}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=avss}
T {W/L 10/0.15 nf 2: the same device as on R} 240 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mqp_out_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=p2h}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=qp}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 0 0 {name=Mqp_out_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 120 0 0 0 {name=l21 lab=p2hb}
C {lab_pin.sym} 160 -30 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 160 30 0 1 {name=l23 lab=qp}
C {lab_pin.sym} 160 0 0 1 {name=l24 lab=avdd}
T {Q TG, the same size as the input TG: 1.3 kOhm with C2
puts the pole in the feedback path near 240 MHz} 240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=Mpp_x W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} -20 150 0 0 {name=l25 lab=p1a}
C {lab_pin.sym} 20 120 0 1 {name=l26 lab=pp}
C {lab_pin.sym} 20 180 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=avss}
T {W/L 4/0.15: 3.5 kOhm at X = 0.8 V (ss_cold) keeps the phase-1
pole above 100 MHz, and injects about 2.4 fC at tt} 240 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mpp_vicm W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=p2a}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=pp}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vicm}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=avss}
T {W/L 4/0.15: small, because its charge lands on P at the constant vicm} 240 290 0 0 0.2 0.2 {}

T {Side n} 1100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -450 0 0 {name=Mrn_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 -450 0 0 {name=l33 lab=p1vicm}
C {lab_pin.sym} 1220 -480 0 1 {name=l34 lab=rn}
C {lab_pin.sym} 1220 -420 0 1 {name=l35 lab=vicm}
C {lab_pin.sym} 1220 -450 0 1 {name=l36 lab=avss}
T {Mirror of Mrp_vicm} 1440 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mrn_in_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 -300 0 0 {name=l37 lab=p2h}
C {lab_pin.sym} 1220 -330 0 1 {name=l38 lab=rn}
C {lab_pin.sym} 1220 -270 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -300 0 0 {name=Mrn_in_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 1320 -300 0 0 {name=l41 lab=p2hb}
C {lab_pin.sym} 1360 -330 0 1 {name=l42 lab=inp}
C {lab_pin.sym} 1360 -270 0 1 {name=l43 lab=rn}
C {lab_pin.sym} 1360 -300 0 1 {name=l44 lab=avdd}
T {Mirror of the side-p input TG, wired to inp for the positive gain} 1440 -310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=Mqn_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 -150 0 0 {name=l45 lab=p1vicm}
C {lab_pin.sym} 1220 -180 0 1 {name=l46 lab=qn}
C {lab_pin.sym} 1220 -120 0 1 {name=l47 lab=vicm}
C {lab_pin.sym} 1220 -150 0 1 {name=l48 lab=avss}
T {Mirror of Mqp_vicm} 1440 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mqn_out_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=p2h}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 lab=qn}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 0 {name=Mqn_out_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 1320 0 0 0 {name=l53 lab=p2hb}
C {lab_pin.sym} 1360 -30 0 1 {name=l54 lab=outn}
C {lab_pin.sym} 1360 30 0 1 {name=l55 lab=qn}
C {lab_pin.sym} 1360 0 0 1 {name=l56 lab=avdd}
T {Mirror of the side-p Q TG} 1440 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=Mpn_x W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} 1180 150 0 0 {name=l57 lab=p1a}
C {lab_pin.sym} 1220 120 0 1 {name=l58 lab=pn}
C {lab_pin.sym} 1220 180 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 1220 150 0 1 {name=l60 lab=avss}
T {Mirror of Mpp_x} 1440 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mpn_vicm W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=p2a}
C {lab_pin.sym} 1220 270 0 1 {name=l62 lab=pn}
C {lab_pin.sym} 1220 330 0 1 {name=l63 lab=vicm}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=avss}
T {Mirror of Mpp_vicm} 1440 290 0 0 0.2 0.2 {}

T {Phase drivers on dvdd} -100 460 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} 0 560 0 0 {name=x_p1_first VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 560 0 0 {name=l65 lab=phi1}
C {lab_pin.sym} 40 560 0 1 {name=l66 lab=phi1_inverted}
C {sky130_stdcells/nor2_4.sym} 220 560 0 0 {name=x_p1vicm VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 540 0 0 {name=l67 lab=phi1_inverted}
C {lab_pin.sym} 160 580 0 0 {name=l85 lab=p2h}
C {lab_pin.sym} 280 560 0 1 {name=l68 lab=p1vicm}
T {nor2_4 on p1vicm carries the four vicm switches of R and Q and the or2 gates of C1b and C2b.
Its p2h input keeps R and Q off vicm until p2h has fallen} 320 540 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_2.sym} 0 760 0 0 {name=x_p2h_first VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 760 0 0 {name=l71 lab=phi2h}
C {lab_pin.sym} 40 760 0 1 {name=l72 lab=phi2h_inverted}
C {sky130_stdcells/inv_4.sym} 200 760 0 0 {name=x_p2h VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 760 0 0 {name=l73 lab=phi2h_inverted}
C {lab_pin.sym} 240 760 0 1 {name=l74 lab=p2h}
C {sky130_stdcells/inv_4.sym} 200 840 0 0 {name=x_p2hb VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 840 0 0 {name=l75 lab=phi2h}
C {lab_pin.sym} 240 840 0 1 {name=l76 lab=p2hb}
T {inv_4 on p2h carries the four TG NMOS gates, and the single
inv_4 stage on p2hb the four TG PMOS gates (20/0.35 each)} 320 740 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 0 960 0 0 {name=x_p2_first VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l86 lab=phi2}
C {lab_pin.sym} 40 960 0 1 {name=l87 lab=phi2_inverted}
C {sky130_stdcells/nor2_1.sym} 220 960 0 0 {name=x_p2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 940 0 0 {name=l88 lab=phi2_inverted}
C {lab_pin.sym} 160 980 0 0 {name=l92 lab=p1}
C {lab_pin.sym} 280 960 0 1 {name=l89 lab=p2}
C {sky130_stdcells/inv_1.sym} 400 960 0 0 {name=x_p2b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 960 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 440 960 0 1 {name=l91 lab=p2b}
C {sky130_stdcells/nor4_1.sym} 220 1120 0 0 {name=x_p1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1060 0 0 {name=l93 lab=phi1_inverted}
C {lab_pin.sym} 160 1100 0 0 {name=l94 lab=p2h}
C {lab_pin.sym} 160 1140 0 0 {name=l95 lab=phi2}
C {lab_pin.sym} 160 1180 0 0 {name=l96 lab=p2}
C {lab_pin.sym} 280 1120 0 1 {name=l97 lab=p1}
C {sky130_stdcells/inv_1.sym} 400 1120 0 0 {name=x_p1b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1120 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 440 1120 0 1 {name=l70 lab=p1b}
T {p1, p1b, p2 and p2b drive only the CMFB's switches. In reset phi2 runs while phi1 stays high,
so p1 is phi1 without phi2 and the two CMFB phases break before they make: p2 waits for p1 to fall,
and p1 for p2 to fall. In operation p1 equals p1vicm} 520 1040 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 1200 560 0 0 {name=x_p1a_first VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 560 0 0 {name=l77 lab=phi1a}
C {lab_pin.sym} 1240 560 0 1 {name=l78 lab=phi1a_inverted}
C {sky130_stdcells/inv_2.sym} 1400 560 0 0 {name=x_p1a VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 560 0 0 {name=l79 lab=phi1a_inverted}
C {lab_pin.sym} 1440 560 0 1 {name=l80 lab=p1a}
T {The advanced phases drive only two 4/0.15 gates each} 1520 540 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 1200 760 0 0 {name=x_p2a_first VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 760 0 0 {name=l81 lab=phi2a}
C {lab_pin.sym} 1240 760 0 1 {name=l82 lab=phi2a_inverted}
C {sky130_stdcells/inv_2.sym} 1400 760 0 0 {name=x_p2a VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 760 0 0 {name=l83 lab=phi2a_inverted}
C {lab_pin.sym} 1440 760 0 1 {name=l84 lab=p2a}
T {As for phi1a} 1520 740 0 0 0.2 0.2 {}

T {Gain modes, side p} -100 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=Mt8p_x W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74}
C {lab_pin.sym} -20 1300 0 0 {name=l201 lab=m8}
C {lab_pin.sym} 20 1270 0 1 {name=l202 lab=t8p}
C {lab_pin.sym} 20 1330 0 1 {name=l203 lab=xp}
C {lab_pin.sym} 20 1300 0 1 {name=l204 lab=avss}
T {C1b mode gate, TG of n 16/0.15 nf 4 and p 26/0.35 nf 4, both lvt. X reaches 0.9 V in phase 2
at ss_cold, where an NMOS alone measured 9.9 kOhm. The TG measured at most 0.98 kOhm (ss_cold), 1.97 ns with 2 pF} 240 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=Mt8p_hold W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} -20 1450 0 0 {name=l205 lab=h8}
C {lab_pin.sym} 20 1420 0 1 {name=l206 lab=t8p}
C {lab_pin.sym} 20 1480 0 1 {name=l207 lab=vicm}
C {lab_pin.sym} 20 1450 0 1 {name=l208 lab=avss}
T {W/L 4/0.15, as the P switch to vicm: holds the idle top plate on vicm} 240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mr8p_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 1600 0 0 {name=l209 lab=v8}
C {lab_pin.sym} 20 1570 0 1 {name=l210 lab=r8p}
C {lab_pin.sym} 20 1630 0 1 {name=l211 lab=vicm}
C {lab_pin.sym} 20 1600 0 1 {name=l212 lab=avss}
T {W/L 10/0.15 nf 2: the same device as on R} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1750 0 0 {name=Mr8p_in_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 1750 0 0 {name=l213 lab=s8}
C {lab_pin.sym} 20 1720 0 1 {name=l214 lab=r8p}
C {lab_pin.sym} 20 1780 0 1 {name=l215 lab=inn}
C {lab_pin.sym} 20 1750 0 1 {name=l216 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1750 0 0 {name=Mr8p_in_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 120 1750 0 0 {name=l217 lab=s8b}
C {lab_pin.sym} 160 1720 0 1 {name=l218 lab=inn}
C {lab_pin.sym} 160 1780 0 1 {name=l219 lab=r8p}
C {lab_pin.sym} 160 1750 0 1 {name=l220 lab=avdd}
T {Input TG of C1b, the same size as R's input TG} 380 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=Mt2p_x W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16}
C {lab_pin.sym} -20 1900 0 0 {name=l221 lab=m2}
C {lab_pin.sym} 20 1870 0 1 {name=l222 lab=t2p}
C {lab_pin.sym} 20 1930 0 1 {name=l223 lab=xp}
C {lab_pin.sym} 20 1900 0 1 {name=l224 lab=avss}
T {C2b mode gate, TG of n 8/0.15 nf 2 and p 13/0.35 nf 2: half the C1b gate,
because C2b has a quarter of C1b's capacitance and every gate loads X. At most 1.98 kOhm (ss_cold), 0.99 ns} 240 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2050 0 0 {name=Mt2p_hold W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} -20 2050 0 0 {name=l225 lab=h2}
C {lab_pin.sym} 20 2020 0 1 {name=l226 lab=t2p}
C {lab_pin.sym} 20 2080 0 1 {name=l227 lab=vicm}
C {lab_pin.sym} 20 2050 0 1 {name=l228 lab=avss}
T {W/L 4/0.15: as Mt8p_hold} 240 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=Mq2p_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 2200 0 0 {name=l229 lab=v2}
C {lab_pin.sym} 20 2170 0 1 {name=l230 lab=q2p}
C {lab_pin.sym} 20 2230 0 1 {name=l231 lab=vicm}
C {lab_pin.sym} 20 2200 0 1 {name=l232 lab=avss}
T {W/L 10/0.15 nf 2: the same device as on Q} 240 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2350 0 0 {name=Mq2p_out_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 2350 0 0 {name=l233 lab=s2}
C {lab_pin.sym} 20 2320 0 1 {name=l234 lab=q2p}
C {lab_pin.sym} 20 2380 0 1 {name=l235 lab=outp}
C {lab_pin.sym} 20 2350 0 1 {name=l236 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 2350 0 0 {name=Mq2p_out_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 120 2350 0 0 {name=l237 lab=s2b}
C {lab_pin.sym} 160 2320 0 1 {name=l238 lab=outp}
C {lab_pin.sym} 160 2380 0 1 {name=l239 lab=q2p}
C {lab_pin.sym} 160 2350 0 1 {name=l240 lab=avdd}
T {Q TG of C2b, the same size as Q's TG} 380 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2550 0 0 {name=Ccompp model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2520 0 0 {name=l241 lab=outp}
C {lab_pin.sym} 0 2580 0 0 {name=l242 lab=compp}
T {Gain-2 compensation, W = L = 23.3 um: 1.1 pF, top plate on the output} 240 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=Mcompp W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 2700 0 0 {name=l243 lab=m2}
C {lab_pin.sym} 20 2670 0 1 {name=l244 lab=compp}
C {lab_pin.sym} 20 2730 0 1 {name=l245 lab=avss}
C {lab_pin.sym} 20 2700 0 1 {name=l246 lab=avss}
T {W/L 10/0.15 nf 2 with its source on avss: below the vicm switches'
0.22 kOhm at tt, so its zero with 1.1 pF lies far above the crossover} 240 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=Mcsp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} -20 2800 0 0 {name=l900 lab=h2_inverted}
C {lab_pin.sym} 20 2770 0 1 {name=l901 lab=compp}
C {lab_pin.sym} 20 2830 0 1 {name=l902 lab=outp}
C {lab_pin.sym} 20 2800 0 1 {name=l903 lab=avdd}
T {W/L 2/0.35 on h2 inverted, so it breaks before Mcompp makes:
ties the idle bottom plate to outp, so it never falls below avss
where the off Mcompp would clamp it. An NMOS here upset the
noise bench's operating point at tt} 240 2780 0 0 0.2 0.2 {}
T {Gain modes, side n} 1100 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=Mt8n_x W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74}
C {lab_pin.sym} 1180 1300 0 0 {name=l247 lab=m8}
C {lab_pin.sym} 1220 1270 0 1 {name=l248 lab=t8n}
C {lab_pin.sym} 1220 1330 0 1 {name=l249 lab=xn}
C {lab_pin.sym} 1220 1300 0 1 {name=l250 lab=avss}
T {Mirror of Mt8p_x} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1450 0 0 {name=Mt8n_hold W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} 1180 1450 0 0 {name=l251 lab=h8}
C {lab_pin.sym} 1220 1420 0 1 {name=l252 lab=t8n}
C {lab_pin.sym} 1220 1480 0 1 {name=l253 lab=vicm}
C {lab_pin.sym} 1220 1450 0 1 {name=l254 lab=avss}
T {Mirror of Mt8p_hold} 1440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=Mr8n_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 1600 0 0 {name=l255 lab=v8}
C {lab_pin.sym} 1220 1570 0 1 {name=l256 lab=r8n}
C {lab_pin.sym} 1220 1630 0 1 {name=l257 lab=vicm}
C {lab_pin.sym} 1220 1600 0 1 {name=l258 lab=avss}
T {Mirror of Mr8p_vicm} 1440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1750 0 0 {name=Mr8n_in_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 1750 0 0 {name=l259 lab=s8}
C {lab_pin.sym} 1220 1720 0 1 {name=l260 lab=r8n}
C {lab_pin.sym} 1220 1780 0 1 {name=l261 lab=inp}
C {lab_pin.sym} 1220 1750 0 1 {name=l262 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1750 0 0 {name=Mr8n_in_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 1320 1750 0 0 {name=l263 lab=s8b}
C {lab_pin.sym} 1360 1720 0 1 {name=l264 lab=inp}
C {lab_pin.sym} 1360 1780 0 1 {name=l265 lab=r8n}
C {lab_pin.sym} 1360 1750 0 1 {name=l266 lab=avdd}
T {Mirror, wired to inp as Rn is} 1580 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1900 0 0 {name=Mt2n_x W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16}
C {lab_pin.sym} 1180 1900 0 0 {name=l267 lab=m2}
C {lab_pin.sym} 1220 1870 0 1 {name=l268 lab=t2n}
C {lab_pin.sym} 1220 1930 0 1 {name=l269 lab=xn}
C {lab_pin.sym} 1220 1900 0 1 {name=l270 lab=avss}
T {Mirror of Mt2p_x} 1440 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2050 0 0 {name=Mt2n_hold W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} 1180 2050 0 0 {name=l271 lab=h2}
C {lab_pin.sym} 1220 2020 0 1 {name=l272 lab=t2n}
C {lab_pin.sym} 1220 2080 0 1 {name=l273 lab=vicm}
C {lab_pin.sym} 1220 2050 0 1 {name=l274 lab=avss}
T {Mirror of Mt2p_hold} 1440 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=Mq2n_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 2200 0 0 {name=l275 lab=v2}
C {lab_pin.sym} 1220 2170 0 1 {name=l276 lab=q2n}
C {lab_pin.sym} 1220 2230 0 1 {name=l277 lab=vicm}
C {lab_pin.sym} 1220 2200 0 1 {name=l278 lab=avss}
T {Mirror of Mq2p_vicm} 1440 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2350 0 0 {name=Mq2n_out_n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 2350 0 0 {name=l279 lab=s2}
C {lab_pin.sym} 1220 2320 0 1 {name=l280 lab=q2n}
C {lab_pin.sym} 1220 2380 0 1 {name=l281 lab=outn}
C {lab_pin.sym} 1220 2350 0 1 {name=l282 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2350 0 0 {name=Mq2n_out_p W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74}
C {lab_pin.sym} 1320 2350 0 0 {name=l283 lab=s2b}
C {lab_pin.sym} 1360 2320 0 1 {name=l284 lab=outn}
C {lab_pin.sym} 1360 2380 0 1 {name=l285 lab=q2n}
C {lab_pin.sym} 1360 2350 0 1 {name=l286 lab=avdd}
T {Mirror of the side-p C2b TG} 1580 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2550 0 0 {name=Ccompn model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2520 0 0 {name=l287 lab=outn}
C {lab_pin.sym} 1200 2580 0 0 {name=l288 lab=compn}
T {Mirror of Ccompp} 1440 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=Mcompn W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} 1180 2700 0 0 {name=l289 lab=m2}
C {lab_pin.sym} 1220 2670 0 1 {name=l290 lab=compn}
C {lab_pin.sym} 1220 2730 0 1 {name=l291 lab=avss}
C {lab_pin.sym} 1220 2700 0 1 {name=l292 lab=avss}
T {Mirror of Mcompp} 1440 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2800 0 0 {name=Mcsn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 1180 2800 0 0 {name=l904 lab=h2_inverted}
C {lab_pin.sym} 1220 2770 0 1 {name=l905 lab=compn}
C {lab_pin.sym} 1220 2830 0 1 {name=l906 lab=outn}
C {lab_pin.sym} 1220 2800 0 1 {name=l907 lab=avdd}
T {Mirror of Mcsp} 1440 2780 0 0 0.2 0.2 {}
T {Reset short} -100 2900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=Mshort_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} -20 3000 0 0 {name=l293 lab=short}
C {lab_pin.sym} 20 2970 0 1 {name=l294 lab=outp}
C {lab_pin.sym} 20 3030 0 1 {name=l295 lab=outn}
C {lab_pin.sym} 20 3000 0 1 {name=l296 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 3000 0 0 {name=Mshort_p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58}
C {lab_pin.sym} 120 3000 0 0 {name=l297 lab=shortb}
C {lab_pin.sym} 160 2970 0 1 {name=l298 lab=outn}
C {lab_pin.sym} 160 3030 0 1 {name=l299 lab=outp}
C {lab_pin.sym} 160 3000 0 1 {name=l300 lab=avdd}
T {TG n 2/0.15, p 4/0.35 (the least lvt PMOS length), both lvt: ties the outputs together in reset, where
X sits on vicm and the OTA runs open loop, so its offset cannot drive the outputs apart} 380 2980 0 0 0.2 0.2 {}
T {Mode and reset drivers on dvdd} -100 3200 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 3300 0 0 {name=x_mode8_inverted VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3300 0 0 {name=l301 lab=mode8}
C {lab_pin.sym} 40 3300 0 1 {name=l302 lab=mode8_inverted}
C {sky130_stdcells/nor2_2.sym} 200 3400 0 0 {name=x_m8 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 3380 0 0 {name=l303 lab=mode8_inverted}
C {lab_pin.sym} 140 3420 0 0 {name=l304 lab=h8}
C {lab_pin.sym} 260 3400 0 1 {name=l305 lab=m8}
C {sky130_stdcells/nor2_1.sym} 200 3550 0 0 {name=x_h8 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 3530 0 0 {name=l306 lab=mode8}
C {lab_pin.sym} 140 3570 0 0 {name=l307 lab=m8}
C {lab_pin.sym} 260 3550 0 1 {name=l308 lab=h8}
T {nor2_2 on m8 carries the two NMOS mode gates, nor2_1 on h8 the hold gates.
Cross-coupled NOR pair: the mode gate m8 and the hold gate h8
of C1b break before they make} 320 3530 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 200 3700 0 0 {name=x_s8 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 3680 0 0 {name=l309 lab=p2h}
C {lab_pin.sym} 140 3720 0 0 {name=l310 lab=m8}
C {lab_pin.sym} 260 3700 0 1 {name=l311 lab=s8}
C {sky130_stdcells/nand2_1.sym} 200 3850 0 0 {name=x_s8b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 3830 0 0 {name=l312 lab=p2h}
C {lab_pin.sym} 140 3870 0 0 {name=l313 lab=m8}
C {lab_pin.sym} 260 3850 0 1 {name=l314 lab=s8b}
T {C1b's signal TG closes with p2h in its own mode alone} 320 3830 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 200 4000 0 0 {name=x_v8 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 3980 0 0 {name=l315 lab=p1vicm}
C {lab_pin.sym} 140 4020 0 0 {name=l316 lab=h8}
C {lab_pin.sym} 260 4000 0 1 {name=l317 lab=v8}
T {C1b's bottom plate sits on vicm with p1vicm, or always when idle} 320 3980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 3300 0 0 {name=x_mode2_inverted VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 3300 0 0 {name=l318 lab=mode2}
C {lab_pin.sym} 1240 3300 0 1 {name=l319 lab=mode2_inverted}
C {sky130_stdcells/nor2_2.sym} 1400 3400 0 0 {name=x_m2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 3380 0 0 {name=l320 lab=mode2_inverted}
C {lab_pin.sym} 1340 3420 0 0 {name=l321 lab=h2}
C {lab_pin.sym} 1460 3400 0 1 {name=l322 lab=m2}
C {sky130_stdcells/nor2_1.sym} 1400 3550 0 0 {name=x_h2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 3530 0 0 {name=l323 lab=mode2}
C {lab_pin.sym} 1340 3570 0 0 {name=l324 lab=m2}
C {lab_pin.sym} 1460 3550 0 1 {name=l325 lab=h2}
T {Cross-coupled NOR pair: the mode gate m2 and the hold gate h2
of C2b break before they make} 1520 3530 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1400 3700 0 0 {name=x_s2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 3680 0 0 {name=l326 lab=p2h}
C {lab_pin.sym} 1340 3720 0 0 {name=l327 lab=m2}
C {lab_pin.sym} 1460 3700 0 1 {name=l328 lab=s2}
C {sky130_stdcells/nand2_1.sym} 1400 3850 0 0 {name=x_s2b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 3830 0 0 {name=l329 lab=p2h}
C {lab_pin.sym} 1340 3870 0 0 {name=l330 lab=m2}
C {lab_pin.sym} 1460 3850 0 1 {name=l331 lab=s2b}
T {C2b's signal TG closes with p2h in its own mode alone} 1520 3830 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1400 4000 0 0 {name=x_v2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 3980 0 0 {name=l332 lab=p1vicm}
C {lab_pin.sym} 1340 4020 0 0 {name=l333 lab=h2}
C {lab_pin.sym} 1460 4000 0 1 {name=l334 lab=v2}
C {sky130_stdcells/inv_1.sym} 1400 4150 0 0 {name=x_h2_inverted VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 4150 0 0 {name=l908 lab=h2}
C {lab_pin.sym} 1440 4150 0 1 {name=l909 lab=h2_inverted}
T {C2b's bottom plate sits on vicm with p1vicm, or always when idle} 1520 3980 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 4200 0 0 {name=x_short VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 4180 0 0 {name=l335 lab=phi1a}
C {lab_pin.sym} -60 4220 0 0 {name=l336 lab=phi2a}
C {lab_pin.sym} 60 4200 0 1 {name=l337 lab=short}
C {sky130_stdcells/nand2_1.sym} 0 4350 0 0 {name=x_shortb VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 4330 0 0 {name=l338 lab=phi1a}
C {lab_pin.sym} -60 4370 0 0 {name=l339 lab=phi2a}
C {lab_pin.sym} 60 4350 0 1 {name=l340 lab=shortb}
T {phi1a and phi2a are high together in reset alone} 120 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1300 0 0 {name=Mt8p_x_p W=26 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.77 as=5.655 pd=27.16 ps=40.74}
C {lab_pin.sym} 120 1300 0 0 {name=l601 lab=m8b}
C {lab_pin.sym} 160 1270 0 1 {name=l602 lab=xp}
C {lab_pin.sym} 160 1330 0 1 {name=l603 lab=t8p}
C {lab_pin.sym} 160 1300 0 1 {name=l604 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1900 0 0 {name=Mt2p_x_p W=13 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.885 as=3.77 pd=13.58 ps=27.16}
C {lab_pin.sym} 120 1900 0 0 {name=l605 lab=m2b}
C {lab_pin.sym} 160 1870 0 1 {name=l606 lab=xp}
C {lab_pin.sym} 160 1930 0 1 {name=l607 lab=t2p}
C {lab_pin.sym} 160 1900 0 1 {name=l608 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1300 0 0 {name=Mt8n_x_p W=26 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.77 as=5.655 pd=27.16 ps=40.74}
C {lab_pin.sym} 1320 1300 0 0 {name=l609 lab=m8b}
C {lab_pin.sym} 1360 1270 0 1 {name=l610 lab=xn}
C {lab_pin.sym} 1360 1330 0 1 {name=l611 lab=t8n}
C {lab_pin.sym} 1360 1300 0 1 {name=l612 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1900 0 0 {name=Mt2n_x_p W=13 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.885 as=3.77 pd=13.58 ps=27.16}
C {lab_pin.sym} 1320 1900 0 0 {name=l613 lab=m2b}
C {lab_pin.sym} 1360 1870 0 1 {name=l614 lab=xn}
C {lab_pin.sym} 1360 1930 0 1 {name=l615 lab=t2n}
C {lab_pin.sym} 1360 1900 0 1 {name=l616 lab=avdd}
C {sky130_stdcells/inv_1.sym} 600 3400 0 0 {name=x_m8b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3400 0 0 {name=l617 lab=m8}
C {lab_pin.sym} 640 3400 0 1 {name=l618 lab=m8b}
T {inv_1 on m8b: the two PMOS mode gates of C1b switch only with the mode} 720 3380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 3400 0 0 {name=x_m2b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 3400 0 0 {name=l619 lab=m2}
C {lab_pin.sym} 1840 3400 0 1 {name=l620 lab=m2b}
T {inv_1 on m2b: as m8b} 1920 3380 0 0 0.2 0.2 {}
