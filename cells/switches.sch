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

T {Side p} -100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=Mrp_vicm W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=p1}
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
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=p1}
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
C {lab_pin.sym} 1180 -450 0 0 {name=l33 lab=p1}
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
C {lab_pin.sym} 1180 -150 0 0 {name=l45 lab=p1}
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
C {sky130_stdcells/nor2_4.sym} 220 560 0 0 {name=x_p1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 540 0 0 {name=l67 lab=phi1_inverted}
C {lab_pin.sym} 160 580 0 0 {name=l85 lab=p2h}
C {lab_pin.sym} 280 560 0 1 {name=l68 lab=p1}
C {sky130_stdcells/inv_1.sym} 200 640 0 0 {name=x_p1b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 640 0 0 {name=l69 lab=phi1}
C {lab_pin.sym} 240 640 0 1 {name=l70 lab=p1b}
T {nor2_4 on p1 carries the four vicm switches and the CMFB.
Its p2h input keeps R and Q off vicm until p2h has fallen.
p1b has only the CMFB, whose phase 2 ended a cycle before} 320 540 0 0 0.2 0.2 {}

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
C {sky130_stdcells/inv_1.sym} 200 960 0 0 {name=x_p2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 960 0 0 {name=l88 lab=phi2_inverted}
C {lab_pin.sym} 240 960 0 1 {name=l89 lab=p2}
C {sky130_stdcells/inv_1.sym} 200 1040 0 0 {name=x_p2b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1040 0 0 {name=l90 lab=phi2}
C {lab_pin.sym} 240 1040 0 1 {name=l91 lab=p2b}
T {p2 and p2b drive only the CMFB's phase-2 switches} 320 940 0 0 0.2 0.2 {}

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
