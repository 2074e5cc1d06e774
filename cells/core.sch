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
the bottom plates of the 13 dummies tied to each side, 117 fF;
outputs 50 fF of routing to the ADC, the CMFB and the array;
r8 as R (C1b has four units) and q2 as Q (C2b has one);
t8 and t2 10 fF each, as X, for the route from the array's top plates to the mode gates in the switch block.} -200 -330 0 0 0.3 0.3 {}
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
C {ipin.sym} -400 140 0 0 {name=p18 lab=mode2}
C {ipin.sym} -400 160 0 0 {name=p19 lab=mode8}
T {X and vcmfb are ports only so that the loop and noise benches can give them DC paths.} -400 190 0 0 0.25 0.25 {}

C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -100 -90 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -100 -70 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -100 -50 0 0 {name=l3 lab=xp}
C {lab_pin.sym} -100 -30 0 0 {name=l4 lab=xn}
C {lab_pin.sym} 100 -90 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 100 -70 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 100 -50 0 1 {name=l7 lab=vcmfb}
C {lab_pin.sym} 100 -30 0 1 {name=l8 lab=vbn}
C {lab_pin.sym} 100 -10 0 1 {name=l9 lab=vbnc}
C {lab_pin.sym} 100 10 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 100 30 0 1 {name=l11 lab=vbpc}
C {lab_pin.sym} 100 50 0 1 {name=l500 lab=mode8}
C {lab_pin.sym} 100 70 0 1 {name=l501 lab=vcmb}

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
C {lab_pin.sym} -100 370 0 0 {name=l200 lab=dvdd}
C {lab_pin.sym} -100 390 0 0 {name=l201 lab=dvss}
C {lab_pin.sym} -100 410 0 0 {name=l202 lab=avdd}
C {lab_pin.sym} -100 430 0 0 {name=l203 lab=avss}
C {lab_pin.sym} -100 450 0 0 {name=l204 lab=inp}
C {lab_pin.sym} -100 470 0 0 {name=l205 lab=inn}
C {lab_pin.sym} -100 490 0 0 {name=l206 lab=rp}
C {lab_pin.sym} -100 510 0 0 {name=l207 lab=rn}
C {lab_pin.sym} -100 530 0 0 {name=l208 lab=qp}
C {lab_pin.sym} -100 550 0 0 {name=l209 lab=qn}
C {lab_pin.sym} -100 570 0 0 {name=l210 lab=pp}
C {lab_pin.sym} -100 590 0 0 {name=l211 lab=pn}
C {lab_pin.sym} -100 610 0 0 {name=l212 lab=xp}
C {lab_pin.sym} 100 370 0 1 {name=l213 lab=xn}
C {lab_pin.sym} 100 390 0 1 {name=l214 lab=outp}
C {lab_pin.sym} 100 410 0 1 {name=l215 lab=outn}
C {lab_pin.sym} 100 430 0 1 {name=l216 lab=vicm}
C {lab_pin.sym} 100 450 0 1 {name=l217 lab=phi1}
C {lab_pin.sym} 100 470 0 1 {name=l218 lab=phi1a}
C {lab_pin.sym} 100 490 0 1 {name=l219 lab=phi2}
C {lab_pin.sym} 100 510 0 1 {name=l220 lab=phi2a}
C {lab_pin.sym} 100 530 0 1 {name=l221 lab=phi2h}
C {lab_pin.sym} 100 550 0 1 {name=l222 lab=p1}
C {lab_pin.sym} 100 570 0 1 {name=l223 lab=p1b}
C {lab_pin.sym} 100 590 0 1 {name=l224 lab=p2}
C {lab_pin.sym} 100 610 0 1 {name=l225 lab=p2b}
C {lab_pin.sym} 100 630 0 1 {name=l226 lab=r8p}
C {lab_pin.sym} 100 650 0 1 {name=l227 lab=r8n}
C {lab_pin.sym} 100 670 0 1 {name=l228 lab=t8p}
C {lab_pin.sym} 100 690 0 1 {name=l229 lab=t8n}
C {lab_pin.sym} 100 710 0 1 {name=l230 lab=q2p}
C {lab_pin.sym} 100 730 0 1 {name=l231 lab=q2n}
C {lab_pin.sym} 100 750 0 1 {name=l232 lab=t2p}
C {lab_pin.sym} 100 770 0 1 {name=l233 lab=t2n}
C {lab_pin.sym} 100 790 0 1 {name=l234 lab=mode2}
C {lab_pin.sym} 100 810 0 1 {name=l235 lab=mode8}

C {caparray.sym} 600 600 0 0 {name=xcaps}
C {lab_pin.sym} 500 510 0 0 {name=l236 lab=rp}
C {lab_pin.sym} 500 530 0 0 {name=l237 lab=rn}
C {lab_pin.sym} 500 550 0 0 {name=l238 lab=qp}
C {lab_pin.sym} 500 570 0 0 {name=l239 lab=qn}
C {lab_pin.sym} 500 590 0 0 {name=l240 lab=pp}
C {lab_pin.sym} 500 610 0 0 {name=l241 lab=pn}
C {lab_pin.sym} 500 630 0 0 {name=l242 lab=xp}
C {lab_pin.sym} 500 650 0 0 {name=l243 lab=xn}
C {lab_pin.sym} 500 670 0 0 {name=l244 lab=outp}
C {lab_pin.sym} 700 510 0 1 {name=l245 lab=outn}
C {lab_pin.sym} 700 530 0 1 {name=l246 lab=r8p}
C {lab_pin.sym} 700 550 0 1 {name=l247 lab=r8n}
C {lab_pin.sym} 700 570 0 1 {name=l248 lab=t8p}
C {lab_pin.sym} 700 590 0 1 {name=l249 lab=t8n}
C {lab_pin.sym} 700 610 0 1 {name=l250 lab=q2p}
C {lab_pin.sym} 700 630 0 1 {name=l251 lab=q2n}
C {lab_pin.sym} 700 650 0 1 {name=l252 lab=t2p}
C {lab_pin.sym} 700 670 0 1 {name=l253 lab=t2n}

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
C {capa.sym} 480 1000 0 0 {name=Cwpp value=132f m=1}
C {lab_pin.sym} 480 970 0 0 {name=l89 lab=pp}
C {lab_pin.sym} 480 1030 0 0 {name=l90 lab=avss}
C {capa.sym} 560 1000 0 0 {name=Cwpn value=132f m=1}
C {lab_pin.sym} 560 970 0 0 {name=l91 lab=pn}
C {lab_pin.sym} 560 1030 0 0 {name=l92 lab=avss}
C {capa.sym} 640 1000 0 0 {name=Cwoutp value=59f m=1}
C {lab_pin.sym} 640 970 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 640 1030 0 0 {name=l94 lab=avss}
C {capa.sym} 720 1000 0 0 {name=Cwoutn value=59f m=1}
C {lab_pin.sym} 720 970 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 720 1030 0 0 {name=l96 lab=avss}
C {capa.sym} 800 1000 0 0 {name=Cwr8p value=46f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l400 lab=r8p}
C {lab_pin.sym} 800 1030 0 0 {name=l401 lab=avss}
C {capa.sym} 880 1000 0 0 {name=Cwr8n value=46f m=1}
C {lab_pin.sym} 880 970 0 0 {name=l402 lab=r8n}
C {lab_pin.sym} 880 1030 0 0 {name=l403 lab=avss}
C {capa.sym} 960 1000 0 0 {name=Cwt8p value=10f m=1}
C {lab_pin.sym} 960 970 0 0 {name=l404 lab=t8p}
C {lab_pin.sym} 960 1030 0 0 {name=l405 lab=avss}
C {capa.sym} 1040 1000 0 0 {name=Cwt8n value=10f m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l406 lab=t8n}
C {lab_pin.sym} 1040 1030 0 0 {name=l407 lab=avss}
C {capa.sym} 1120 1000 0 0 {name=Cwq2p value=19f m=1}
C {lab_pin.sym} 1120 970 0 0 {name=l408 lab=q2p}
C {lab_pin.sym} 1120 1030 0 0 {name=l409 lab=avss}
C {capa.sym} 1200 1000 0 0 {name=Cwq2n value=19f m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l410 lab=q2n}
C {lab_pin.sym} 1200 1030 0 0 {name=l411 lab=avss}
C {capa.sym} 1280 1000 0 0 {name=Cwt2p value=10f m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l412 lab=t2p}
C {lab_pin.sym} 1280 1030 0 0 {name=l413 lab=avss}
C {capa.sym} 1360 1000 0 0 {name=Cwt2n value=10f m=1}
C {lab_pin.sym} 1360 970 0 0 {name=l414 lab=t2n}
C {lab_pin.sym} 1360 1030 0 0 {name=l415 lab=avss}
