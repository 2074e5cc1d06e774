v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Howcap analog core} -200 -400 0 0 0.6 0.6 {}
T {Wire loads estimate the routing between blocks, which is not drawn. The OTA and the CMFB are
simulated from their extracted layouts, which hold the wiring inside them.
X 10 fF of routing from the array to the OTA's input pins;
R 4 x 9 fF of MIM bottom plate (metal3 over substrate) plus 10 fF of routing;
Q and the C4 side of each output 9 fF of bottom plate plus 10 fF; P 15 fF of routing plus
the bottom plates of the 18 dummies tied to it, 162 fF;
outputs 50 fF of routing to the ADC, the CMFB and the array.} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=dvss}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=inn}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=ibias}
C {opin.sym} -400 -60 0 0 {name=p8 lab=outp}
C {opin.sym} -400 -40 0 0 {name=p9 lab=outn}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=phi1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=phi1a}
C {ipin.sym} -400 20 0 0 {name=p12 lab=phi2}
C {ipin.sym} -400 40 0 0 {name=p13 lab=phi2a}
C {ipin.sym} -400 60 0 0 {name=p17 lab=phi2h}
C {iopin.sym} -400 80 0 0 {name=p14 lab=xp}
C {iopin.sym} -400 100 0 0 {name=p15 lab=xn}
C {iopin.sym} -400 120 0 0 {name=p16 lab=vcmfb}
T {X and vcmfb are ports only so that the loop and noise benches can give them DC paths.} -400 150 0 0 0.25 0.25 {}

C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -100 -70 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -100 -50 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -100 -30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} -100 -10 0 0 {name=l4 lab=xn}
C {lab_pin.sym} 100 -70 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 100 -50 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 100 -30 0 1 {name=l7 lab=vcmfb}
C {lab_pin.sym} 100 -10 0 1 {name=l8 lab=vbn}
C {lab_pin.sym} 100 10 0 1 {name=l9 lab=vbnc}
C {lab_pin.sym} 100 30 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 100 50 0 1 {name=l11 lab=vbpc}

C {cmfb.sym} 600 0 0 0 {name=xcmfb}
C {lab_pin.sym} 500 -60 0 0 {name=l12 lab=avdd}
C {lab_pin.sym} 500 -40 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 500 -20 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 500 20 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 500 40 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 700 -60 0 1 {name=l18 lab=vcmfb}
C {lab_pin.sym} 700 -40 0 1 {name=l19 lab=vcmb}
C {lab_pin.sym} 700 -20 0 1 {name=l20 lab=p1}
C {lab_pin.sym} 700 0 0 1 {name=l21 lab=p1b}
C {lab_pin.sym} 700 20 0 1 {name=l22 lab=p2}
C {lab_pin.sym} 700 40 0 1 {name=l23 lab=p2b}

C {bias.sym} 1200 0 0 0 {name=xbias}
C {lab_pin.sym} 1100 -60 0 0 {name=l24 lab=avdd}
C {lab_pin.sym} 1100 -40 0 0 {name=l25 lab=avss}
C {lab_pin.sym} 1100 -20 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1300 -60 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 1300 -40 0 1 {name=l28 lab=vbnc}
C {lab_pin.sym} 1300 -20 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1300 0 0 1 {name=l30 lab=vbpc}
C {lab_pin.sym} 1300 20 0 1 {name=l31 lab=vicm}
C {lab_pin.sym} 1300 40 0 1 {name=l32 lab=vcmb}

C {switches.sym} 0 600 0 0 {name=xswitches}
C {lab_pin.sym} -100 470 0 0 {name=l33 lab=dvdd}
C {lab_pin.sym} -100 490 0 0 {name=l34 lab=dvss}
C {lab_pin.sym} -100 510 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} -100 530 0 0 {name=l36 lab=avss}
C {lab_pin.sym} -100 550 0 0 {name=l37 lab=inp}
C {lab_pin.sym} -100 570 0 0 {name=l38 lab=inn}
C {lab_pin.sym} -100 590 0 0 {name=l39 lab=rp}
C {lab_pin.sym} -100 610 0 0 {name=l40 lab=rn}
C {lab_pin.sym} -100 630 0 0 {name=l41 lab=qp}
C {lab_pin.sym} -100 650 0 0 {name=l42 lab=qn}
C {lab_pin.sym} -100 670 0 0 {name=l43 lab=pp}
C {lab_pin.sym} -100 690 0 0 {name=l44 lab=pn}
C {lab_pin.sym} -100 710 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 100 470 0 1 {name=l46 lab=xn}
C {lab_pin.sym} 100 490 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 100 510 0 1 {name=l48 lab=outn}
C {lab_pin.sym} 100 530 0 1 {name=l49 lab=vicm}
C {lab_pin.sym} 100 550 0 1 {name=l50 lab=phi1}
C {lab_pin.sym} 100 570 0 1 {name=l51 lab=phi1a}
C {lab_pin.sym} 100 590 0 1 {name=l52 lab=phi2}
C {lab_pin.sym} 100 610 0 1 {name=l53 lab=phi2a}
C {lab_pin.sym} 100 630 0 1 {name=l97 lab=phi2h}
C {lab_pin.sym} 100 650 0 1 {name=l54 lab=p1}
C {lab_pin.sym} 100 670 0 1 {name=l55 lab=p1b}
C {lab_pin.sym} 100 690 0 1 {name=l56 lab=p2}
C {lab_pin.sym} 100 710 0 1 {name=l57 lab=p2b}

C {caparray.sym} 600 600 0 0 {name=xcaps}
C {lab_pin.sym} 500 550 0 0 {name=l58 lab=rp}
C {lab_pin.sym} 500 570 0 0 {name=l59 lab=rn}
C {lab_pin.sym} 500 590 0 0 {name=l60 lab=qp}
C {lab_pin.sym} 500 610 0 0 {name=l61 lab=qn}
C {lab_pin.sym} 500 630 0 0 {name=l62 lab=pp}
C {lab_pin.sym} 700 550 0 1 {name=l63 lab=pn}
C {lab_pin.sym} 700 570 0 1 {name=l64 lab=xp}
C {lab_pin.sym} 700 590 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 700 610 0 1 {name=l66 lab=outp}
C {lab_pin.sym} 700 630 0 1 {name=l67 lab=outn}

C {capa.sym} 0 1000 0 0 {name=Cwxp value=10f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 0 1030 0 0 {name=l78 lab=avss}
C {capa.sym} 80 1000 0 0 {name=Cwxn value=10f m=1}
C {lab_pin.sym} 80 970 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 80 1030 0 0 {name=l80 lab=avss}
C {capa.sym} 160 1000 0 0 {name=Cwrp value=46f m=1}
C {lab_pin.sym} 160 970 0 0 {name=l81 lab=rp}
C {lab_pin.sym} 160 1030 0 0 {name=l82 lab=avss}
C {capa.sym} 240 1000 0 0 {name=Cwrn value=46f m=1}
C {lab_pin.sym} 240 970 0 0 {name=l83 lab=rn}
C {lab_pin.sym} 240 1030 0 0 {name=l84 lab=avss}
C {capa.sym} 320 1000 0 0 {name=Cwqp value=19f m=1}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=qp}
C {lab_pin.sym} 320 1030 0 0 {name=l86 lab=avss}
C {capa.sym} 400 1000 0 0 {name=Cwqn value=19f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l87 lab=qn}
C {lab_pin.sym} 400 1030 0 0 {name=l88 lab=avss}
C {capa.sym} 480 1000 0 0 {name=Cwpp value=177f m=1}
C {lab_pin.sym} 480 970 0 0 {name=l89 lab=pp}
C {lab_pin.sym} 480 1030 0 0 {name=l90 lab=avss}
C {capa.sym} 560 1000 0 0 {name=Cwpn value=177f m=1}
C {lab_pin.sym} 560 970 0 0 {name=l91 lab=pn}
C {lab_pin.sym} 560 1030 0 0 {name=l92 lab=avss}
C {capa.sym} 640 1000 0 0 {name=Cwoutp value=59f m=1}
C {lab_pin.sym} 640 970 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 640 1030 0 0 {name=l94 lab=avss}
C {capa.sym} 720 1000 0 0 {name=Cwoutn value=59f m=1}
C {lab_pin.sym} 720 970 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 720 1030 0 0 {name=l96 lab=avss}
