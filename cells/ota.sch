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
C {ipin.sym} -800 -60 0 0 {name=p12 lab=mode8}
C {ipin.sym} -800 -20 0 0 {name=p13 lab=vcmb}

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

T {Gain 8 units} -20 780 0 0 0.4 0.4 {}
T {In gain 8 every mirror gets half its own width again, at the same density and headroom. Outside gain 8
the unit gates sit on their off rails, so only the units' junctions load the nets.} -20 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Msrc8p L=1 W=250 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 870 0 1 {name=l901 lab=avdd}
C {lab_pin.sym} -20 900 0 0 {name=l902 lab=vbp_unit_p}
C {lab_pin.sym} 20 930 0 1 {name=l903 lab=foldp}
C {lab_pin.sym} 20 900 0 1 {name=l904 lab=avdd}
T {W/L 250/1: half of Msrcp, same fingers} -120 820 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mpc8p L=0.5 W=60 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 1070 0 1 {name=l905 lab=foldp}
C {lab_pin.sym} -20 1100 0 0 {name=l906 lab=pgate_unit_p}
C {lab_pin.sym} 20 1130 0 1 {name=l907 lab=outp}
C {lab_pin.sym} 20 1100 0 1 {name=l908 lab=avdd}
T {W/L 60/0.5: half of Mpcp, same fingers} -120 1020 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mnc8p L=1 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 1270 0 1 {name=l909 lab=outp}
C {lab_pin.sym} -20 1300 0 0 {name=l910 lab=ngate_unit_p}
C {lab_pin.sym} 20 1330 0 1 {name=l911 lab=sinkp}
C {lab_pin.sym} 20 1300 0 1 {name=l912 lab=avss}
T {W/L 12/1: half of Mncp, same fingers} -120 1220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Msink8p L=2.4 W=28.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 1470 0 1 {name=l913 lab=sinkp}
C {lab_pin.sym} -20 1500 0 0 {name=l914 lab=vcmb_unit_p}
C {lab_pin.sym} 20 1530 0 1 {name=l915 lab=avss}
C {lab_pin.sym} 20 1500 0 1 {name=l916 lab=avss}
T {W/L 28.8/2.4: half of Msinkp, same fingers. The gate takes vcmb, the sink bias that the CMFB steers
vcmfb to, because charging it from vcmfb lifted the output common mode by 0.19 V and put the first
gain-8 sample 14 mV off at ss_hot} -120 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Mtail8p L=1 W=30 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 20 1670 0 1 {name=l917 lab=tail}
C {lab_pin.sym} -20 1700 0 0 {name=l918 lab=vbn_unit_p}
C {lab_pin.sym} 20 1730 0 1 {name=l919 lab=avss}
C {lab_pin.sym} 20 1700 0 1 {name=l920 lab=avss}
T {W/L 30/1: a quarter of Mtail, same fingers} -120 1620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Msrc8n L=1 W=250 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 870 0 1 {name=l921 lab=avdd}
C {lab_pin.sym} 380 900 0 0 {name=l922 lab=vbp_unit_n}
C {lab_pin.sym} 420 930 0 1 {name=l923 lab=foldn}
C {lab_pin.sym} 420 900 0 1 {name=l924 lab=avdd}
T {W/L 250/1: as Msrc8p} 280 820 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mpc8n L=0.5 W=60 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 1070 0 1 {name=l925 lab=foldn}
C {lab_pin.sym} 380 1100 0 0 {name=l926 lab=pgate_unit_n}
C {lab_pin.sym} 420 1130 0 1 {name=l927 lab=outn}
C {lab_pin.sym} 420 1100 0 1 {name=l928 lab=avdd}
T {W/L 60/0.5: as Mpc8p} 280 1020 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=Mnc8n L=1 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 1270 0 1 {name=l929 lab=outn}
C {lab_pin.sym} 380 1300 0 0 {name=l930 lab=ngate_unit_n}
C {lab_pin.sym} 420 1330 0 1 {name=l931 lab=sinkn}
C {lab_pin.sym} 420 1300 0 1 {name=l932 lab=avss}
T {W/L 12/1: as Mnc8p} 280 1220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Msink8n L=2.4 W=28.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 1470 0 1 {name=l933 lab=sinkn}
C {lab_pin.sym} 380 1500 0 0 {name=l934 lab=vcmb_unit_n}
C {lab_pin.sym} 420 1530 0 1 {name=l935 lab=avss}
C {lab_pin.sym} 420 1500 0 1 {name=l936 lab=avss}
T {W/L 28.8/2.4: as Msink8p} 280 1420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=Mtail8n L=1 W=30 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 420 1670 0 1 {name=l937 lab=tail}
C {lab_pin.sym} 380 1700 0 0 {name=l938 lab=vbn_unit_n}
C {lab_pin.sym} 420 1730 0 1 {name=l939 lab=avss}
C {lab_pin.sym} 420 1700 0 1 {name=l940 lab=avss}
T {W/L 30/1: as Mtail8p} 280 1620 0 0 0.2 0.2 {}

T {Unit gate switches, one set a side} 980 780 0 0 0.4 0.4 {}
T {Each side has its own switches and drivers, so that the two halves of the layout are mirror images
and no unit gate crosses the cell. Every switch and gate is W/L 1/0.5: none carries DC current.} 980 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=Mvbp_onp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 870 0 1 {name=l941 lab=vbp}
C {lab_pin.sym} 980 900 0 0 {name=l942 lab=units_on_p}
C {lab_pin.sym} 1020 930 0 1 {name=l943 lab=vbp_unit_p}
C {lab_pin.sym} 1020 900 0 1 {name=l944 lab=avss}
T {vbp sits 0.9 V or more below avdd, so an NMOS passes it} 880 820 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mvbp_offp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 870 0 1 {name=l945 lab=vbp_off_stack_p}
C {lab_pin.sym} 1180 900 0 0 {name=l946 lab=units_off_inverted_p}
C {lab_pin.sym} 1220 930 0 1 {name=l947 lab=vbp_unit_p}
C {lab_pin.sym} 1220 900 0 1 {name=l948 lab=avdd}
T {Each pull switch is two in series, on the off signal and the inverse of the on signal,
so that it conducts only while its pass switch is surely open} 1500 860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=Mvbp_holdp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 870 0 1 {name=l949 lab=avdd}
C {lab_pin.sym} 1380 900 0 0 {name=l950 lab=units_on_p}
C {lab_pin.sym} 1420 930 0 1 {name=l951 lab=vbp_off_stack_p}
C {lab_pin.sym} 1420 900 0 1 {name=l952 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=Mpgate_onp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 1070 0 1 {name=l953 lab=pgatep}
C {lab_pin.sym} 980 1100 0 0 {name=l954 lab=units_on_p}
C {lab_pin.sym} 1020 1130 0 1 {name=l955 lab=pgate_unit_p}
C {lab_pin.sym} 1020 1100 0 1 {name=l956 lab=avss}
T {pgate sits near 0.5 V} 880 1020 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mpgate_offp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 1070 0 1 {name=l957 lab=pgate_off_stack_p}
C {lab_pin.sym} 1180 1100 0 0 {name=l958 lab=units_off_inverted_p}
C {lab_pin.sym} 1220 1130 0 1 {name=l959 lab=pgate_unit_p}
C {lab_pin.sym} 1220 1100 0 1 {name=l960 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=Mpgate_holdp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 1070 0 1 {name=l961 lab=avdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l962 lab=units_on_p}
C {lab_pin.sym} 1420 1130 0 1 {name=l963 lab=pgate_off_stack_p}
C {lab_pin.sym} 1420 1100 0 1 {name=l964 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=Mngate_onp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 1270 0 1 {name=l965 lab=ngatep}
C {lab_pin.sym} 980 1300 0 0 {name=l966 lab=units_on_inverted_p}
C {lab_pin.sym} 1020 1330 0 1 {name=l967 lab=ngate_unit_p}
C {lab_pin.sym} 1020 1300 0 1 {name=l968 lab=avdd}
T {ngate sits near 1.05 V, so a PMOS passes it} 880 1220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mngate_offp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 1270 0 1 {name=l969 lab=ngate_unit_p}
C {lab_pin.sym} 1180 1300 0 0 {name=l970 lab=units_off_p}
C {lab_pin.sym} 1220 1330 0 1 {name=l971 lab=ngate_off_stack_p}
C {lab_pin.sym} 1220 1300 0 1 {name=l972 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=Mngate_holdp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 1270 0 1 {name=l973 lab=ngate_off_stack_p}
C {lab_pin.sym} 1380 1300 0 0 {name=l974 lab=units_on_inverted_p}
C {lab_pin.sym} 1420 1330 0 1 {name=l975 lab=avss}
C {lab_pin.sym} 1420 1300 0 1 {name=l976 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=Mvcmb_onp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 1470 0 1 {name=l977 lab=vcmb}
C {lab_pin.sym} 980 1500 0 0 {name=l978 lab=units_on_p}
C {lab_pin.sym} 1020 1530 0 1 {name=l979 lab=vcmb_unit_p}
C {lab_pin.sym} 1020 1500 0 1 {name=l980 lab=avss}
T {vcmb sits near 0.66 V} 880 1420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mvcmb_offp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 1470 0 1 {name=l981 lab=vcmb_unit_p}
C {lab_pin.sym} 1180 1500 0 0 {name=l982 lab=units_off_p}
C {lab_pin.sym} 1220 1530 0 1 {name=l983 lab=vcmb_off_stack_p}
C {lab_pin.sym} 1220 1500 0 1 {name=l984 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=Mvcmb_holdp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 1470 0 1 {name=l985 lab=vcmb_off_stack_p}
C {lab_pin.sym} 1380 1500 0 0 {name=l986 lab=units_on_inverted_p}
C {lab_pin.sym} 1420 1530 0 1 {name=l987 lab=avss}
C {lab_pin.sym} 1420 1500 0 1 {name=l988 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=Mvbn_onp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 1670 0 1 {name=l989 lab=vbn}
C {lab_pin.sym} 980 1700 0 0 {name=l990 lab=units_on_p}
C {lab_pin.sym} 1020 1730 0 1 {name=l991 lab=vbn_unit_p}
C {lab_pin.sym} 1020 1700 0 1 {name=l992 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=Mvbn_offp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 1670 0 1 {name=l993 lab=vbn_unit_p}
C {lab_pin.sym} 1180 1700 0 0 {name=l994 lab=units_off_p}
C {lab_pin.sym} 1220 1730 0 1 {name=l995 lab=vbn_off_stack_p}
C {lab_pin.sym} 1220 1700 0 1 {name=l996 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=Mvbn_holdp L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 1670 0 1 {name=l997 lab=vbn_off_stack_p}
C {lab_pin.sym} 1380 1700 0 0 {name=l998 lab=units_on_inverted_p}
C {lab_pin.sym} 1420 1730 0 1 {name=l999 lab=avss}
C {lab_pin.sym} 1420 1700 0 1 {name=l1000 lab=avss}

T {Mode 8 drivers on avdd, one set a side} 980 1880 0 0 0.4 0.4 {}
T {The inverter takes mode8 from dvdd. The cross-coupled NOR pair opens every pull switch before its
pass switch closes, and the reverse, so that no bias line is ever tied to a rail.} 980 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=Mmode8_invertedp_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 1970 0 1 {name=l1001 lab=avdd}
C {lab_pin.sym} 980 2000 0 0 {name=l1002 lab=mode8}
C {lab_pin.sym} 1020 2030 0 1 {name=l1003 lab=mode8_inverted_p}
C {lab_pin.sym} 1020 2000 0 1 {name=l1004 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=Mmode8_invertedp_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1020 2170 0 1 {name=l1005 lab=mode8_inverted_p}
C {lab_pin.sym} 980 2200 0 0 {name=l1006 lab=mode8}
C {lab_pin.sym} 1020 2230 0 1 {name=l1007 lab=avss}
C {lab_pin.sym} 1020 2200 0 1 {name=l1008 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=Munits_onp_pa L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 1970 0 1 {name=l1009 lab=avdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l1010 lab=mode8_inverted_p}
C {lab_pin.sym} 1220 2030 0 1 {name=l1011 lab=units_on_stack_p}
C {lab_pin.sym} 1220 2000 0 1 {name=l1012 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 1200 2150 0 0 {name=Munits_onp_pb L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 2120 0 1 {name=l1013 lab=units_on_stack_p}
C {lab_pin.sym} 1180 2150 0 0 {name=l1014 lab=units_off_p}
C {lab_pin.sym} 1220 2180 0 1 {name=l1015 lab=units_on_p}
C {lab_pin.sym} 1220 2150 0 1 {name=l1016 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 1200 2350 0 0 {name=Munits_onp_na L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 2320 0 1 {name=l1017 lab=units_on_p}
C {lab_pin.sym} 1180 2350 0 0 {name=l1018 lab=mode8_inverted_p}
C {lab_pin.sym} 1220 2380 0 1 {name=l1019 lab=avss}
C {lab_pin.sym} 1220 2350 0 1 {name=l1020 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 2350 0 0 {name=Munits_onp_nb L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1420 2320 0 1 {name=l1021 lab=units_on_p}
C {lab_pin.sym} 1380 2350 0 0 {name=l1022 lab=units_off_p}
C {lab_pin.sym} 1420 2380 0 1 {name=l1023 lab=avss}
C {lab_pin.sym} 1420 2350 0 1 {name=l1024 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=Munits_offp_pa L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1620 1970 0 1 {name=l1025 lab=avdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l1026 lab=mode8}
C {lab_pin.sym} 1620 2030 0 1 {name=l1027 lab=units_off_stack_p}
C {lab_pin.sym} 1620 2000 0 1 {name=l1028 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 1600 2150 0 0 {name=Munits_offp_pb L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1620 2120 0 1 {name=l1029 lab=units_off_stack_p}
C {lab_pin.sym} 1580 2150 0 0 {name=l1030 lab=units_on_p}
C {lab_pin.sym} 1620 2180 0 1 {name=l1031 lab=units_off_p}
C {lab_pin.sym} 1620 2150 0 1 {name=l1032 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 1600 2350 0 0 {name=Munits_offp_na L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1620 2320 0 1 {name=l1033 lab=units_off_p}
C {lab_pin.sym} 1580 2350 0 0 {name=l1034 lab=mode8}
C {lab_pin.sym} 1620 2380 0 1 {name=l1035 lab=avss}
C {lab_pin.sym} 1620 2350 0 1 {name=l1036 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 1800 2350 0 0 {name=Munits_offp_nb L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1820 2320 0 1 {name=l1037 lab=units_off_p}
C {lab_pin.sym} 1780 2350 0 0 {name=l1038 lab=units_on_p}
C {lab_pin.sym} 1820 2380 0 1 {name=l1039 lab=avss}
C {lab_pin.sym} 1820 2350 0 1 {name=l1040 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=Munits_on_invertedp_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2020 1970 0 1 {name=l1041 lab=avdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l1042 lab=units_on_p}
C {lab_pin.sym} 2020 2030 0 1 {name=l1043 lab=units_on_inverted_p}
C {lab_pin.sym} 2020 2000 0 1 {name=l1044 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=Munits_on_invertedp_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2020 2170 0 1 {name=l1045 lab=units_on_inverted_p}
C {lab_pin.sym} 1980 2200 0 0 {name=l1046 lab=units_on_p}
C {lab_pin.sym} 2020 2230 0 1 {name=l1047 lab=avss}
C {lab_pin.sym} 2020 2200 0 1 {name=l1048 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2200 2000 0 0 {name=Munits_off_invertedp_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2220 1970 0 1 {name=l1049 lab=avdd}
C {lab_pin.sym} 2180 2000 0 0 {name=l1050 lab=units_off_p}
C {lab_pin.sym} 2220 2030 0 1 {name=l1051 lab=units_off_inverted_p}
C {lab_pin.sym} 2220 2000 0 1 {name=l1052 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2200 2200 0 0 {name=Munits_off_invertedp_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2220 2170 0 1 {name=l1053 lab=units_off_inverted_p}
C {lab_pin.sym} 2180 2200 0 0 {name=l1054 lab=units_off_p}
C {lab_pin.sym} 2220 2230 0 1 {name=l1055 lab=avss}
C {lab_pin.sym} 2220 2200 0 1 {name=l1056 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Mvbp_onn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 870 0 1 {name=l1057 lab=vbp}
C {lab_pin.sym} 2380 900 0 0 {name=l1058 lab=units_on_n}
C {lab_pin.sym} 2420 930 0 1 {name=l1059 lab=vbp_unit_n}
C {lab_pin.sym} 2420 900 0 1 {name=l1060 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=Mvbp_offn L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 870 0 1 {name=l1061 lab=vbp_off_stack_n}
C {lab_pin.sym} 2580 900 0 0 {name=l1062 lab=units_off_inverted_n}
C {lab_pin.sym} 2620 930 0 1 {name=l1063 lab=vbp_unit_n}
C {lab_pin.sym} 2620 900 0 1 {name=l1064 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=Mvbp_holdn L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 870 0 1 {name=l1065 lab=avdd}
C {lab_pin.sym} 2780 900 0 0 {name=l1066 lab=units_on_n}
C {lab_pin.sym} 2820 930 0 1 {name=l1067 lab=vbp_off_stack_n}
C {lab_pin.sym} 2820 900 0 1 {name=l1068 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=Mpgate_onn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 1070 0 1 {name=l1069 lab=pgaten}
C {lab_pin.sym} 2380 1100 0 0 {name=l1070 lab=units_on_n}
C {lab_pin.sym} 2420 1130 0 1 {name=l1071 lab=pgate_unit_n}
C {lab_pin.sym} 2420 1100 0 1 {name=l1072 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=Mpgate_offn L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 1070 0 1 {name=l1073 lab=pgate_off_stack_n}
C {lab_pin.sym} 2580 1100 0 0 {name=l1074 lab=units_off_inverted_n}
C {lab_pin.sym} 2620 1130 0 1 {name=l1075 lab=pgate_unit_n}
C {lab_pin.sym} 2620 1100 0 1 {name=l1076 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 2800 1100 0 0 {name=Mpgate_holdn L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 1070 0 1 {name=l1077 lab=avdd}
C {lab_pin.sym} 2780 1100 0 0 {name=l1078 lab=units_on_n}
C {lab_pin.sym} 2820 1130 0 1 {name=l1079 lab=pgate_off_stack_n}
C {lab_pin.sym} 2820 1100 0 1 {name=l1080 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=Mngate_onn L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 1270 0 1 {name=l1081 lab=ngaten}
C {lab_pin.sym} 2380 1300 0 0 {name=l1082 lab=units_on_inverted_n}
C {lab_pin.sym} 2420 1330 0 1 {name=l1083 lab=ngate_unit_n}
C {lab_pin.sym} 2420 1300 0 1 {name=l1084 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=Mngate_offn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 1270 0 1 {name=l1085 lab=ngate_unit_n}
C {lab_pin.sym} 2580 1300 0 0 {name=l1086 lab=units_off_n}
C {lab_pin.sym} 2620 1330 0 1 {name=l1087 lab=ngate_off_stack_n}
C {lab_pin.sym} 2620 1300 0 1 {name=l1088 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=Mngate_holdn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 1270 0 1 {name=l1089 lab=ngate_off_stack_n}
C {lab_pin.sym} 2780 1300 0 0 {name=l1090 lab=units_on_inverted_n}
C {lab_pin.sym} 2820 1330 0 1 {name=l1091 lab=avss}
C {lab_pin.sym} 2820 1300 0 1 {name=l1092 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=Mvcmb_onn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 1470 0 1 {name=l1093 lab=vcmb}
C {lab_pin.sym} 2380 1500 0 0 {name=l1094 lab=units_on_n}
C {lab_pin.sym} 2420 1530 0 1 {name=l1095 lab=vcmb_unit_n}
C {lab_pin.sym} 2420 1500 0 1 {name=l1096 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=Mvcmb_offn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 1470 0 1 {name=l1097 lab=vcmb_unit_n}
C {lab_pin.sym} 2580 1500 0 0 {name=l1098 lab=units_off_n}
C {lab_pin.sym} 2620 1530 0 1 {name=l1099 lab=vcmb_off_stack_n}
C {lab_pin.sym} 2620 1500 0 1 {name=l1100 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=Mvcmb_holdn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 1470 0 1 {name=l1101 lab=vcmb_off_stack_n}
C {lab_pin.sym} 2780 1500 0 0 {name=l1102 lab=units_on_inverted_n}
C {lab_pin.sym} 2820 1530 0 1 {name=l1103 lab=avss}
C {lab_pin.sym} 2820 1500 0 1 {name=l1104 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=Mvbn_onn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 1670 0 1 {name=l1105 lab=vbn}
C {lab_pin.sym} 2380 1700 0 0 {name=l1106 lab=units_on_n}
C {lab_pin.sym} 2420 1730 0 1 {name=l1107 lab=vbn_unit_n}
C {lab_pin.sym} 2420 1700 0 1 {name=l1108 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2600 1700 0 0 {name=Mvbn_offn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 1670 0 1 {name=l1109 lab=vbn_unit_n}
C {lab_pin.sym} 2580 1700 0 0 {name=l1110 lab=units_off_n}
C {lab_pin.sym} 2620 1730 0 1 {name=l1111 lab=vbn_off_stack_n}
C {lab_pin.sym} 2620 1700 0 1 {name=l1112 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2800 1700 0 0 {name=Mvbn_holdn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 1670 0 1 {name=l1113 lab=vbn_off_stack_n}
C {lab_pin.sym} 2780 1700 0 0 {name=l1114 lab=units_on_inverted_n}
C {lab_pin.sym} 2820 1730 0 1 {name=l1115 lab=avss}
C {lab_pin.sym} 2820 1700 0 1 {name=l1116 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=Mmode8_invertedn_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 1970 0 1 {name=l1117 lab=avdd}
C {lab_pin.sym} 2380 2000 0 0 {name=l1118 lab=mode8}
C {lab_pin.sym} 2420 2030 0 1 {name=l1119 lab=mode8_inverted_n}
C {lab_pin.sym} 2420 2000 0 1 {name=l1120 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2400 2200 0 0 {name=Mmode8_invertedn_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2420 2170 0 1 {name=l1121 lab=mode8_inverted_n}
C {lab_pin.sym} 2380 2200 0 0 {name=l1122 lab=mode8}
C {lab_pin.sym} 2420 2230 0 1 {name=l1123 lab=avss}
C {lab_pin.sym} 2420 2200 0 1 {name=l1124 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 2600 2000 0 0 {name=Munits_onn_pa L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 1970 0 1 {name=l1125 lab=avdd}
C {lab_pin.sym} 2580 2000 0 0 {name=l1126 lab=mode8_inverted_n}
C {lab_pin.sym} 2620 2030 0 1 {name=l1127 lab=units_on_stack_n}
C {lab_pin.sym} 2620 2000 0 1 {name=l1128 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 2600 2150 0 0 {name=Munits_onn_pb L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 2120 0 1 {name=l1129 lab=units_on_stack_n}
C {lab_pin.sym} 2580 2150 0 0 {name=l1130 lab=units_off_n}
C {lab_pin.sym} 2620 2180 0 1 {name=l1131 lab=units_on_n}
C {lab_pin.sym} 2620 2150 0 1 {name=l1132 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 2600 2350 0 0 {name=Munits_onn_na L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2620 2320 0 1 {name=l1133 lab=units_on_n}
C {lab_pin.sym} 2580 2350 0 0 {name=l1134 lab=mode8_inverted_n}
C {lab_pin.sym} 2620 2380 0 1 {name=l1135 lab=avss}
C {lab_pin.sym} 2620 2350 0 1 {name=l1136 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 2800 2350 0 0 {name=Munits_onn_nb L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 2820 2320 0 1 {name=l1137 lab=units_on_n}
C {lab_pin.sym} 2780 2350 0 0 {name=l1138 lab=units_off_n}
C {lab_pin.sym} 2820 2380 0 1 {name=l1139 lab=avss}
C {lab_pin.sym} 2820 2350 0 1 {name=l1140 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 3000 2000 0 0 {name=Munits_offn_pa L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3020 1970 0 1 {name=l1141 lab=avdd}
C {lab_pin.sym} 2980 2000 0 0 {name=l1142 lab=mode8}
C {lab_pin.sym} 3020 2030 0 1 {name=l1143 lab=units_off_stack_n}
C {lab_pin.sym} 3020 2000 0 1 {name=l1144 lab=avdd}

C {sky130_fd_pr/pfet_01v8.sym} 3000 2150 0 0 {name=Munits_offn_pb L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3020 2120 0 1 {name=l1145 lab=units_off_stack_n}
C {lab_pin.sym} 2980 2150 0 0 {name=l1146 lab=units_on_n}
C {lab_pin.sym} 3020 2180 0 1 {name=l1147 lab=units_off_n}
C {lab_pin.sym} 3020 2150 0 1 {name=l1148 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 3000 2350 0 0 {name=Munits_offn_na L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3020 2320 0 1 {name=l1149 lab=units_off_n}
C {lab_pin.sym} 2980 2350 0 0 {name=l1150 lab=mode8}
C {lab_pin.sym} 3020 2380 0 1 {name=l1151 lab=avss}
C {lab_pin.sym} 3020 2350 0 1 {name=l1152 lab=avss}

C {sky130_fd_pr/nfet_01v8.sym} 3200 2350 0 0 {name=Munits_offn_nb L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3220 2320 0 1 {name=l1153 lab=units_off_n}
C {lab_pin.sym} 3180 2350 0 0 {name=l1154 lab=units_on_n}
C {lab_pin.sym} 3220 2380 0 1 {name=l1155 lab=avss}
C {lab_pin.sym} 3220 2350 0 1 {name=l1156 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 3400 2000 0 0 {name=Munits_on_invertedn_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3420 1970 0 1 {name=l1157 lab=avdd}
C {lab_pin.sym} 3380 2000 0 0 {name=l1158 lab=units_on_n}
C {lab_pin.sym} 3420 2030 0 1 {name=l1159 lab=units_on_inverted_n}
C {lab_pin.sym} 3420 2000 0 1 {name=l1160 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 3400 2200 0 0 {name=Munits_on_invertedn_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3420 2170 0 1 {name=l1161 lab=units_on_inverted_n}
C {lab_pin.sym} 3380 2200 0 0 {name=l1162 lab=units_on_n}
C {lab_pin.sym} 3420 2230 0 1 {name=l1163 lab=avss}
C {lab_pin.sym} 3420 2200 0 1 {name=l1164 lab=avss}

C {sky130_fd_pr/pfet_01v8.sym} 3600 2000 0 0 {name=Munits_off_invertedn_p L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3620 1970 0 1 {name=l1165 lab=avdd}
C {lab_pin.sym} 3580 2000 0 0 {name=l1166 lab=units_off_n}
C {lab_pin.sym} 3620 2030 0 1 {name=l1167 lab=units_off_inverted_n}
C {lab_pin.sym} 3620 2000 0 1 {name=l1168 lab=avdd}

C {sky130_fd_pr/nfet_01v8.sym} 3600 2200 0 0 {name=Munits_off_invertedn_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 3620 2170 0 1 {name=l1169 lab=units_off_inverted_n}
C {lab_pin.sym} 3580 2200 0 0 {name=l1170 lab=units_off_n}
C {lab_pin.sym} 3620 2230 0 1 {name=l1171 lab=avss}
C {lab_pin.sym} 3620 2200 0 1 {name=l1172 lab=avss}

