v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -800 -800 0 0 0.6 0.6 {}
T {In phase 1 each refresh capacitor Cs is charged between its input pin and vcmb. In phase 2 it is placed
beside its sense capacitor Cc, between the output and vcmfb. The output common mode then settles where
the outputs sit as far above vcmfb as the inputs sit above vcmb, and vcmb is the gate voltage at which the
OTA sinks balance, so the output follows the input common mode. Cs = 2 Cc removes two thirds of a
common-mode error each sample. Bottom plates (c1) face the outputs and inputs.} -800 -740 0 0 0.25 0.25 {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -460 0 0 {name=p2 lab=avss}
C {ipin.sym} -800 -420 0 0 {name=p3 lab=outp}
C {ipin.sym} -800 -380 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -340 0 0 {name=p5 lab=inp}
C {ipin.sym} -800 -300 0 0 {name=p6 lab=inn}
C {opin.sym} -800 -260 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -800 -220 0 0 {name=p8 lab=vcmb}
C {ipin.sym} -800 -180 0 0 {name=p9 lab=p1}
C {ipin.sym} -800 -140 0 0 {name=p10 lab=p1b}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=p2}
C {ipin.sym} -800 -60 0 0 {name=p12 lab=p2b}

T {Side p} -20 -580 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=Csensep model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vcmfb}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outp}
T {Cc 0.4 pF: three times smaller than the sink gates, so the output common mode moves less between phases} 40 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Crefp model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=topp}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=botp}
T {Cs 0.8 pF} 40 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=Minp1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=botp}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=avss}
T {W/L 1/0.15: 0.8 pF settles in a few ns, small injection} 200 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=Minp1p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=p1b}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=botp}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=avdd}
T {W/L 2/0.35: PMOS half of the input gate} 420 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=Mref1p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 720 -430 0 1 {name=l13 lab=topp}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 720 -370 0 1 {name=l15 lab=vcmb}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=avss}
T {W/L 1/0.15: vcmb is near 0.7 V, NMOS alone suffices} 620 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=Mout2np L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=botp}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=avss}
T {W/L 1/0.15: output gate, NMOS half} 200 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=Mout2pp L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 520 -230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=p2b}
C {lab_pin.sym} 520 -170 0 1 {name=l23 lab=botp}
C {lab_pin.sym} 520 -200 0 1 {name=l24 lab=avdd}
T {W/L 2/0.35: output gate, PMOS half} 420 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=Mfb2p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 720 -230 0 1 {name=l25 lab=topp}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=vcmfb}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=avss}
T {W/L 1/0.15: to vcmfb in phase 2} 620 -280 0 0 0.2 0.2 {}

T {Side n} -20 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Csensen model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l29 lab=vcmfb}
C {lab_pin.sym} 0 190 0 1 {name=l30 lab=outn}
T {Cc 0.4 pF} 40 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=Crefn model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l31 lab=topn}
C {lab_pin.sym} 0 390 0 1 {name=l32 lab=botn}
T {Cs 0.8 pF} 40 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=Minn1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 320 130 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 280 160 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 320 190 0 1 {name=l35 lab=botn}
C {lab_pin.sym} 320 160 0 1 {name=l36 lab=avss}
T {W/L 1/0.15: as Minp1n} 200 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=Minn1p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 520 130 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 480 160 0 0 {name=l38 lab=p1b}
C {lab_pin.sym} 520 190 0 1 {name=l39 lab=botn}
C {lab_pin.sym} 520 160 0 1 {name=l40 lab=avdd}
T {W/L 2/0.35: as Minp1p} 420 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=Mref1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=topn}
C {lab_pin.sym} 680 160 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 720 190 0 1 {name=l43 lab=vcmb}
C {lab_pin.sym} 720 160 0 1 {name=l44 lab=avss}
T {W/L 1/0.15: as Mref1p} 620 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=Mout2nn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 320 330 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 280 360 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 320 390 0 1 {name=l47 lab=botn}
C {lab_pin.sym} 320 360 0 1 {name=l48 lab=avss}
T {W/L 1/0.15: as Mout2np} 200 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 360 0 0 {name=Mout2pn L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 520 330 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 480 360 0 0 {name=l50 lab=p2b}
C {lab_pin.sym} 520 390 0 1 {name=l51 lab=botn}
C {lab_pin.sym} 520 360 0 1 {name=l52 lab=avdd}
T {W/L 2/0.35: as Mout2pp} 420 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 360 0 0 {name=Mfb2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 720 330 0 1 {name=l53 lab=topn}
C {lab_pin.sym} 680 360 0 0 {name=l54 lab=p2}
C {lab_pin.sym} 720 390 0 1 {name=l55 lab=vcmfb}
C {lab_pin.sym} 720 360 0 1 {name=l56 lab=avss}
T {W/L 1/0.15: as Mfb2p} 620 280 0 0 0.2 0.2 {}
