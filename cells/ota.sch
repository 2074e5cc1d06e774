v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with boosted cascodes} -800 -800 0 0 0.6 0.6 {}
T {Each cascode gate is driven by a regulated-cascode loop. The PMOS loop holds the fold node where
vbpc plus one sense-device Vsg puts it, which is the drain voltage of the bias block's vbp reference.
The NMOS loop holds the sink drain at vbnc less one sense-device Vgs. Both sense currents are 5 uA,
so the sink carries exactly the PMOS source current less the input current, as in the vcmb replica.} -800 -740 0 0 0.25 0.25 {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -460 0 0 {name=p2 lab=avss}
C {ipin.sym} -800 -420 0 0 {name=p3 lab=xp}
C {ipin.sym} -800 -380 0 0 {name=p4 lab=xn}
C {opin.sym} -800 -340 0 0 {name=p5 lab=outp}
C {opin.sym} -800 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -800 -260 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -800 -220 0 0 {name=p8 lab=vbn}
C {ipin.sym} -800 -180 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -800 -140 0 0 {name=p10 lab=vbp}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=vbpc}

C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Msrcp L=1 W=500 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=foldp}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=avdd}
T {W/L 500/1: 185 uA at gm/Id 13, Vds 0.2 V} -120 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Msrcn L=1 W=500 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 -530 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -470 0 1 {name=l7 lab=foldn}
C {lab_pin.sym} 420 -500 0 1 {name=l8 lab=avdd}
T {W/L 500/1: as Msrcp} 280 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mpcp L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=foldp}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=pgatep}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=avdd}
T {W/L 120/0.5: Vdsat 0.12 V at ss_hot, output up to 1.2 V} -120 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mpcn L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=foldn}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=pgaten}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=avdd}
T {W/L 120/0.5: as Mpcp} 280 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mncp L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=ngatep}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=sinkp}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=avss}
T {W/L 24/1: long channel for gm ro, output down to 0.6 V} -120 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mncn L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=ngaten}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=sinkn}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=avss}
T {W/L 24/1: as Mncp} 280 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Msinkp L=2.4 W=57.6 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=sinkp}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=vcmfb}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=avss}
T {W/L 57.6/2.4: gm/Id 10 keeps its noise low; 3.6 um fingers so that two match the vcmb replica} -120 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Msinkn L=2.4 W=57.6 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=sinkn}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=vcmfb}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=avss}
T {W/L 57.6/2.4: as Msinkp} 280 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=Minp L=0.5 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 820 -130 0 1 {name=l33 lab=foldp}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 820 -70 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 820 -100 0 1 {name=l36 lab=avss}
T {W/L 128/0.5: gm/Id 19 at 120 uA; xp folds into outp} 680 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=Minn L=0.5 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 1220 -130 0 1 {name=l37 lab=foldn}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=xn}
C {lab_pin.sym} 1220 -70 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 lab=avss}
T {W/L 128/0.5: as Minp} 1080 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mtail L=1 W=120 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 1020 70 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1020 130 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1020 100 0 1 {name=l44 lab=avss}
T {W/L 120/1: 240 uA, Vdsat 0.16 V at ss_hot under 0.2 V; 3.75 um fingers match the replica} 880 170 0 0 0.2 0.2 {}

T {PMOS cascode boosters} 1580 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=Mploadp L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 1620 -530 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1620 -470 0 1 {name=l47 lab=pgatep}
C {lab_pin.sym} 1620 -500 0 1 {name=l48 lab=avdd}
T {W/L 13.5/1: 5 uA at the Msrcp density} 1480 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mpsensp L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58}
C {lab_pin.sym} 1620 -330 0 1 {name=l49 lab=foldp}
C {lab_pin.sym} 1580 -300 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 1620 -270 0 1 {name=l51 lab=pmirp}
C {lab_pin.sym} 1620 -300 0 1 {name=l52 lab=avdd}
T {W/L 16/0.5: replica of the bias block's vbpc device at 5 uA} 1480 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=Mpdiodp L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 1620 70 0 1 {name=l53 lab=pmirp}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=pmirp}
C {lab_pin.sym} 1620 130 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 1620 100 0 1 {name=l56 lab=avss}
T {W/L 2/1: mirror input, 5 uA} 1480 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mpmirp L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 1820 70 0 1 {name=l57 lab=pgatep}
C {lab_pin.sym} 1780 100 0 0 {name=l58 lab=pmirp}
C {lab_pin.sym} 1820 130 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 1820 100 0 1 {name=l60 lab=avss}
T {W/L 2/1: mirror output, booster gain about 40 dB} 1700 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=Mploadn L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 2220 -530 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 2180 -500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2220 -470 0 1 {name=l63 lab=pgaten}
C {lab_pin.sym} 2220 -500 0 1 {name=l64 lab=avdd}
T {W/L 13.5/1: as Mploadp} 2080 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=Mpsensn L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58}
C {lab_pin.sym} 2220 -330 0 1 {name=l65 lab=foldn}
C {lab_pin.sym} 2180 -300 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 2220 -270 0 1 {name=l67 lab=pmirn}
C {lab_pin.sym} 2220 -300 0 1 {name=l68 lab=avdd}
T {W/L 16/0.5: as Mpsensp} 2080 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=Mpdiodn L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 2220 70 0 1 {name=l69 lab=pmirn}
C {lab_pin.sym} 2180 100 0 0 {name=l70 lab=pmirn}
C {lab_pin.sym} 2220 130 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 2220 100 0 1 {name=l72 lab=avss}
T {W/L 2/1: as Mpdiodp} 2080 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mpmirn L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 2420 70 0 1 {name=l73 lab=pgaten}
C {lab_pin.sym} 2380 100 0 0 {name=l74 lab=pmirn}
C {lab_pin.sym} 2420 130 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 2420 100 0 1 {name=l76 lab=avss}
T {W/L 2/1: as Mpmirp} 2300 200 0 0 0.2 0.2 {}

T {NMOS cascode boosters} 2780 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=Mndiodp L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 2820 -530 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 2780 -500 0 0 {name=l78 lab=nmirp}
C {lab_pin.sym} 2820 -470 0 1 {name=l79 lab=nmirp}
C {lab_pin.sym} 2820 -500 0 1 {name=l80 lab=avdd}
T {W/L 13.5/1: mirror input, 5 uA} 2680 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=Mnmirp L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 3020 -530 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 2980 -500 0 0 {name=l82 lab=nmirp}
C {lab_pin.sym} 3020 -470 0 1 {name=l83 lab=ngatep}
C {lab_pin.sym} 3020 -500 0 1 {name=l84 lab=avdd}
T {W/L 13.5/1: mirror output} 2900 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=Mnsensp L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 2820 70 0 1 {name=l85 lab=nmirp}
C {lab_pin.sym} 2780 100 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 2820 130 0 1 {name=l87 lab=sinkp}
C {lab_pin.sym} 2820 100 0 1 {name=l88 lab=avss}
T {W/L 2/1: replica of the bias block's vbnc device at 5 uA} 2680 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=Mnloadp L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58}
C {lab_pin.sym} 3020 70 0 1 {name=l89 lab=ngatep}
C {lab_pin.sym} 2980 100 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 3020 130 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 3020 100 0 1 {name=l92 lab=avss}
T {W/L 2.5/1: 5 uA, equal to the PMOS sense current} 2900 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=Mndiodn L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 3420 -530 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 3380 -500 0 0 {name=l94 lab=nmirn}
C {lab_pin.sym} 3420 -470 0 1 {name=l95 lab=nmirn}
C {lab_pin.sym} 3420 -500 0 1 {name=l96 lab=avdd}
T {W/L 13.5/1: as Mndiodp} 3280 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=Mnmirn L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 3620 -530 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l98 lab=nmirn}
C {lab_pin.sym} 3620 -470 0 1 {name=l99 lab=ngaten}
C {lab_pin.sym} 3620 -500 0 1 {name=l100 lab=avdd}
T {W/L 13.5/1: as Mnmirp} 3500 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=Mnsensn L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 3420 70 0 1 {name=l101 lab=nmirn}
C {lab_pin.sym} 3380 100 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 3420 130 0 1 {name=l103 lab=sinkn}
C {lab_pin.sym} 3420 100 0 1 {name=l104 lab=avss}
T {W/L 2/1: as Mnsensp} 3280 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=Mnloadn L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58}
C {lab_pin.sym} 3620 70 0 1 {name=l105 lab=ngaten}
C {lab_pin.sym} 3580 100 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 3620 130 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 3620 100 0 1 {name=l108 lab=avss}
T {W/L 2.5/1: as Mnloadp} 3500 200 0 0 0.2 0.2 {}

T {Compensation} 780 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=Ccompp model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 800 530 0 1 {name=l110 lab=avss}
T {1.6 pF: keeps 55 deg in cycle 15 at ss_cold, when the ADC and the CMFB have released the output} 840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=Ccompn model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 1200 530 0 1 {name=l112 lab=avss}
T {1.6 pF: as Ccompp} 1240 490 0 0 0.2 0.2 {}
