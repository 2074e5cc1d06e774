v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Howcap stage} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=dvss}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -60 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=clk}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=rst_n}
C {ipin.sym} -400 0 0 0 {name=p11 lab=ibias}
C {opin.sym} -400 20 0 0 {name=p12 lab=sample}
C {ipin.sym} -400 40 0 0 {name=p13 lab=gain1}
C {ipin.sym} -400 60 0 0 {name=p14 lab=gain0}

C {core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -100 -110 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -100 -90 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -100 -70 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} -100 -50 0 0 {name=l4 lab=dvss}
C {lab_pin.sym} -100 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -100 -10 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -100 10 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -100 30 0 0 {name=l8 lab=outp}
C {lab_pin.sym} 100 -110 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 100 -90 0 1 {name=l10 lab=phi1}
C {lab_pin.sym} 100 -70 0 1 {name=l11 lab=phi1a}
C {lab_pin.sym} 100 -50 0 1 {name=l12 lab=phi2}
C {lab_pin.sym} 100 -30 0 1 {name=l13 lab=phi2a}
C {lab_pin.sym} 100 -10 0 1 {name=l14 lab=phi2h}
C {lab_pin.sym} 100 10 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 100 30 0 1 {name=l16 lab=xn}
C {lab_pin.sym} 100 50 0 1 {name=l17 lab=vcmfb}
C {lab_pin.sym} 100 70 0 1 {name=l18 lab=mode2}
C {lab_pin.sym} 100 90 0 1 {name=l19 lab=mode8}

C {clkgen.sym} 500 0 0 0 {name=xclkgen}
C {lab_pin.sym} 400 -80 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 400 -60 0 0 {name=l21 lab=rst_n}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=gain1}
C {lab_pin.sym} 400 -20 0 0 {name=l23 lab=gain0}
C {lab_pin.sym} 400 0 0 0 {name=l24 lab=dvdd}
C {lab_pin.sym} 400 20 0 0 {name=l25 lab=dvss}
C {lab_pin.sym} 600 -80 0 1 {name=l26 lab=phi1}
C {lab_pin.sym} 600 -60 0 1 {name=l27 lab=phi1a}
C {lab_pin.sym} 600 -40 0 1 {name=l28 lab=phi2}
C {lab_pin.sym} 600 -20 0 1 {name=l29 lab=phi2a}
C {lab_pin.sym} 600 0 0 1 {name=l30 lab=phi2h}
C {lab_pin.sym} 600 20 0 1 {name=l31 lab=sample}
C {lab_pin.sym} 600 40 0 1 {name=l32 lab=mode2}
C {lab_pin.sym} 600 60 0 1 {name=l33 lab=mode8}
