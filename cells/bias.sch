v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias generator} -800 -900 0 0 0.6 0.6 {}
T {Every branch is a mirror of the 20 uA input, so nothing is self-biased and no start-up circuit is needed.
pref is held at vbpc plus one sense-device Vsg, exactly as the OTA boosters hold its fold nodes, so the
vbp reference runs at the OTA's source Vds. vicm is an input-pair replica on tref, which sits one
threshold difference (nfet_01v8 against nfet_01v8_lvt) above avss, about 0.2 V. vcmb is the sink gate
of a one-eighth half-OTA replica whose devices repeat two fingers of the OTA's devices.} -800 -840 0 0 0.25 0.25 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=avss}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=ibias}
C {opin.sym} -800 -480 0 0 {name=p4 lab=vbn}
C {opin.sym} -800 -440 0 0 {name=p5 lab=vbnc}
C {opin.sym} -800 -400 0 0 {name=p6 lab=vbp}
C {opin.sym} -800 -360 0 0 {name=p7 lab=vbpc}
C {opin.sym} -800 -320 0 0 {name=p8 lab=vicm}
C {opin.sym} -800 -280 0 0 {name=p9 lab=vcmb}

T {Input and vbp} -20 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mref L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=avss}
T {W/L 10/1: 20 uA input diode} -100 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mpsink L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=avss}
T {W/L 2.5/1: 5 uA} 200 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mpcas L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=vbpc}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=avdd}
T {W/L 16/0.5: same device and current as the OTA's PMOS sense devices} 200 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mpref L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 320 -330 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 320 -270 0 1 {name=l15 lab=pref}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=avdd}
T {W/L 13.5/1: OTA source density, 0.37 uA/um} 200 -380 0 0 0.2 0.2 {}

T {vbpc} 580 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mcq1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=ptri}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=avdd}
T {W/L 2/1: triode, drops 0.17 to 0.25 V over the corners, the OTA source Vds} 500 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mcq2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=ptri}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=vbpc}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=avdd}
T {W/L 16/0.5: as Mpcas} 500 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mcsink L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 620 130 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=avss}
T {W/L 2.5/1: 5 uA} 500 170 0 0 0.2 0.2 {}

T {vbn} 880 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mnsrc L=1 W=40.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=avdd}
T {W/L 40.5/1: 15 uA} 800 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mndiod L=1 W=7.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 920 70 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 920 130 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 920 100 0 1 {name=l36 lab=avss}
T {W/L 7.5/1: two tail fingers at 2 uA/um} 800 170 0 0 0.2 0.2 {}

T {vbnc} 1180 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=Mbsrc L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1220 -270 0 1 {name=l39 lab=vbnc}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 lab=avdd}
T {W/L 13.5/1: 5 uA} 1100 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Mbtop L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 1220 -130 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 1180 -100 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 1220 -70 0 1 {name=l43 lab=nbot}
C {lab_pin.sym} 1220 -100 0 1 {name=l44 lab=avss}
T {W/L 2/1: same device and current as the OTA's NMOS sense devices} 1100 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mbbot L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=nbot}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=avss}
T {W/L 1/4: triode, sets the sink Vds to 0.21 to 0.31 V} 1100 170 0 0 0.2 0.2 {}

T {Tail reference} 1480 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mtsrc L=1 W=13.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=27.58 ps=27.58}
C {lab_pin.sym} 1520 -330 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1520 -270 0 1 {name=l51 lab=vgref}
C {lab_pin.sym} 1520 -300 0 1 {name=l52 lab=avdd}
T {W/L 13.5/1: 5 uA} 1400 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=Mta L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58}
C {lab_pin.sym} 1520 70 0 1 {name=l53 lab=vgref}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=vgref}
C {lab_pin.sym} 1520 130 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=avss}
T {W/L 2/1: standard-threshold diode} 1400 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=Mtb L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 1820 -130 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 1780 -100 0 0 {name=l58 lab=vgref}
C {lab_pin.sym} 1820 -70 0 1 {name=l59 lab=tref}
C {lab_pin.sym} 1820 -100 0 1 {name=l60 lab=avss}
T {W/L 20/1: low-threshold follower, tref 0.18 to 0.23 V over the corners} 1700 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mtsink L=1 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.175 as=2.175 pd=15.58 ps=15.58}
C {lab_pin.sym} 1820 70 0 1 {name=l61 lab=tref}
C {lab_pin.sym} 1780 100 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1820 130 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 1820 100 0 1 {name=l64 lab=avss}
T {W/L 7.5/1: 15 uA, half of it from Mrin} 1700 170 0 0 0.2 0.2 {}

T {vicm} 2080 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=Mrsrc L=1 W=20.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=5.8725 as=5.8725 pd=41.08 ps=41.08}
C {lab_pin.sym} 2120 -530 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 2080 -500 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 2120 -470 0 1 {name=l67 lab=vshift}
C {lab_pin.sym} 2120 -500 0 1 {name=l68 lab=avdd}
T {W/L 20.25/1: 7.5 uA} 2000 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -300 0 0 {name=Mrshift L=0.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58}
C {lab_pin.sym} 2120 -330 0 1 {name=l69 lab=vshift}
C {lab_pin.sym} 2080 -300 0 0 {name=l70 lab=vshift}
C {lab_pin.sym} 2120 -270 0 1 {name=l71 lab=vrep}
C {lab_pin.sym} 2120 -300 0 1 {name=l72 lab=avss}
T {W/L 3/0.5: Mfol density, cancels its Vgs} 2000 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=Mrin L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58}
C {lab_pin.sym} 2120 -130 0 1 {name=l73 lab=vrep}
C {lab_pin.sym} 2080 -100 0 0 {name=l74 lab=vrep}
C {lab_pin.sym} 2120 -70 0 1 {name=l75 lab=tref}
C {lab_pin.sym} 2120 -100 0 1 {name=l76 lab=avss}
T {W/L 8/0.5: one input-pair finger at its 0.94 uA/um} 2000 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=Mfol L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58}
C {lab_pin.sym} 2420 -330 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l78 lab=vshift}
C {lab_pin.sym} 2420 -270 0 1 {name=l79 lab=vicm}
C {lab_pin.sym} 2420 -300 0 1 {name=l80 lab=avss}
T {W/L 8/0.5: follower, 20 uA sinks the 1 pC plate charge in about 50 ns} 2300 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mfsink L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58}
C {lab_pin.sym} 2420 70 0 1 {name=l81 lab=vicm}
C {lab_pin.sym} 2380 100 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 2420 130 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 2420 100 0 1 {name=l84 lab=avss}
T {W/L 10/1: 20 uA} 2300 170 0 0 0.2 0.2 {}

T {vcmb replica, one eighth of an OTA half} 2680 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=Mxsrc L=1 W=62.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 2720 -530 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 2720 -470 0 1 {name=l87 lab=xfold}
C {lab_pin.sym} 2720 -500 0 1 {name=l88 lab=avdd}
T {W/L 62.5/1: two Msrcp fingers} 2600 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=Mxpc L=0.5 W=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.35 as=4.35 pd=30.58 ps=30.58}
C {lab_pin.sym} 2720 -330 0 1 {name=l89 lab=xfold}
C {lab_pin.sym} 2680 -300 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 2720 -270 0 1 {name=l91 lab=vcmb}
C {lab_pin.sym} 2720 -300 0 1 {name=l92 lab=avdd}
T {W/L 15/0.5: holds xfold near pref} 2600 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -300 0 0 {name=Mxin L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 3020 -330 0 1 {name=l93 lab=xfold}
C {lab_pin.sym} 2980 -300 0 0 {name=l94 lab=vicm}
C {lab_pin.sym} 3020 -270 0 1 {name=l95 lab=xtail}
C {lab_pin.sym} 3020 -300 0 1 {name=l96 lab=avss}
T {W/L 16/0.5: two Minp fingers} 2900 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=Mxtail L=1 W=7.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 3020 -130 0 1 {name=l97 lab=xtail}
C {lab_pin.sym} 2980 -100 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 3020 -70 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 3020 -100 0 1 {name=l100 lab=avss}
T {W/L 7.5/1: two Mtail fingers} 2900 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=Mxnc L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58}
C {lab_pin.sym} 2720 -130 0 1 {name=l101 lab=vcmb}
C {lab_pin.sym} 2680 -100 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 2720 -70 0 1 {name=l103 lab=xsink}
C {lab_pin.sym} 2720 -100 0 1 {name=l104 lab=avss}
T {W/L 3/1: holds xsink near nbot} 2600 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=Mxsink L=2.4 W=7.2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {lab_pin.sym} 2720 70 0 1 {name=l105 lab=xsink}
C {lab_pin.sym} 2680 100 0 0 {name=l106 lab=vcmb}
C {lab_pin.sym} 2720 130 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 2720 100 0 1 {name=l108 lab=avss}
T {W/L 7.2/2.4: two Msinkp fingers; its gate is where vcmfb must sit} 2600 170 0 0 0.2 0.2 {}

T {Decoupling} 3280 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -500 0 0 {name=Cvbp model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -530 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 3300 -470 0 1 {name=l110 lab=avdd}
T {1 pF to avdd, so vbp follows supply ripple} 3340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -350 0 0 {name=Cvbpc model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -380 0 1 {name=l111 lab=vbpc}
C {lab_pin.sym} 3300 -320 0 1 {name=l112 lab=avdd}
T {0.5 pF to avdd} 3340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=Cvbn model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 3300 -170 0 1 {name=l114 lab=avss}
T {1 pF} 3340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -50 0 0 {name=Cvbnc model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -80 0 1 {name=l115 lab=vbnc}
C {lab_pin.sym} 3300 -20 0 1 {name=l116 lab=avss}
T {0.5 pF} 3340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 100 0 0 {name=Cvcmb model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 70 0 1 {name=l117 lab=vcmb}
C {lab_pin.sym} 3300 130 0 1 {name=l118 lab=avss}
T {0.5 pF} 3340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -500 0 0 {name=Cvicm1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -530 0 1 {name=l119 lab=vicm}
C {lab_pin.sym} 3600 -470 0 1 {name=l120 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -350 0 0 {name=Cvicm2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -380 0 1 {name=l121 lab=vicm}
C {lab_pin.sym} 3600 -320 0 1 {name=l122 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -200 0 0 {name=Cvicm3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -230 0 1 {name=l123 lab=vicm}
C {lab_pin.sym} 3600 -170 0 1 {name=l124 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -50 0 0 {name=Cvicm4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -80 0 1 {name=l125 lab=vicm}
C {lab_pin.sym} 3600 -20 0 1 {name=l126 lab=avss}
T {4 x 1 pF on vicm: the 1 pC of plate charge at each phase 1 lifts it by about 0.2 V at most} 3640 -300 0 0 0.2 0.2 {}
