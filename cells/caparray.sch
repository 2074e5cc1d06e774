v {xschem version=3.4.5 file_version=1.2
* Written by scripts/caparray_sch.py
}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/caparray_sch.py} -600 -560 0 0 0.3 0.3 {}
T {Common-centroid MIM capacitor array} -600 -500 0 0 0.6 0.6 {}
T {Instances sit in the layout's grid order and are named Cr<row>c<column>, with row 0 at the top.
Unit W = L = 15.66 um gives 0.500 pF with the kit's area model (2 fF/um2, 0.15 um edge growth).
Top plates (c0) face X, P and the mode-switched plates t8 and t2, bottom plates (c1) face the driven nets.
Each side's C1a and C1b are centred on the array centre, and C2a and C4 sit on the inner diagonals
as in the gain-4 array, so a linear gradient cancels in the differential gain of every mode.
C1b (t8, r8) joins X in gain 8 and C2b (t2, q2) in gain 2 through the switch block.} -600 -430 0 0 0.25 0.25 {}
T {Dummies have both plates on P (pp left of centre, pn right of centre) because the block has no
ground port. P rests at vicm in phase 2 and at X in phase 1, so coupling from the X plates to a dummy
adds no gain error, and the dummies' bottom-plate load is split evenly between the two sides.
The kit model has no substrate terminal, so the dummies add no load in simulation.} -600 -290 0 0 0.25 0.25 {}
T {dummy dummy dummy dummy dummy dummy dummy dummy
dummy  C1bp  C1bn  C1ap  C1an  C1bp  C1bn dummy
dummy  C1ap  C2bp  C2ap   C4p dummy  C1an dummy
dummy  C1an dummy   C4n  C2an  C2bn  C1ap dummy
dummy  C1bn  C1bp  C1an  C1ap  C1bn  C1bp dummy
dummy dummy dummy dummy dummy dummy dummy dummy} 1300 0 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -500 0 0 0 {name=p1 lab=rp}
C {iopin.sym} -500 40 0 0 {name=p2 lab=rn}
C {iopin.sym} -500 80 0 0 {name=p3 lab=qp}
C {iopin.sym} -500 120 0 0 {name=p4 lab=qn}
C {iopin.sym} -500 160 0 0 {name=p5 lab=pp}
C {iopin.sym} -500 200 0 0 {name=p6 lab=pn}
C {iopin.sym} -500 240 0 0 {name=p7 lab=xp}
C {iopin.sym} -500 280 0 0 {name=p8 lab=xn}
C {iopin.sym} -500 320 0 0 {name=p9 lab=outp}
C {iopin.sym} -500 360 0 0 {name=p10 lab=outn}
C {iopin.sym} -500 400 0 0 {name=p11 lab=r8p}
C {iopin.sym} -500 440 0 0 {name=p12 lab=r8n}
C {iopin.sym} -500 480 0 0 {name=p13 lab=t8p}
C {iopin.sym} -500 520 0 0 {name=p14 lab=t8n}
C {iopin.sym} -500 560 0 0 {name=p15 lab=q2p}
C {iopin.sym} -500 600 0 0 {name=p16 lab=q2n}
C {iopin.sym} -500 640 0 0 {name=p17 lab=t2p}
C {iopin.sym} -500 680 0 0 {name=p18 lab=t2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cr0c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pp}
T {dummy} -60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cr0c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=pp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=pp}
T {dummy} 140 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cr0c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=pp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=pp}
T {dummy} 340 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cr0c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=pp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=pp}
T {dummy} 540 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cr0c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=pn}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=pn}
T {dummy} 740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cr0c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=pn}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=pn}
T {dummy} 940 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cr0c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=pn}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=pn}
T {dummy} 1140 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Cr0c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=pn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=pn}
T {dummy} 1340 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cr1c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=pp}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=pp}
T {dummy} -60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=Cr1c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=t8p}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=r8p}
T {C1bp} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cr1c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=t8n}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=r8n}
T {C1bn} 340 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Cr1c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=rp}
T {C1ap} 540 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Cr1c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 800 230 0 0 {name=l26 lab=rn}
T {C1an} 740 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=Cr1c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l27 lab=t8p}
C {lab_pin.sym} 1000 230 0 0 {name=l28 lab=r8p}
T {C1bp} 940 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cr1c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l29 lab=t8n}
C {lab_pin.sym} 1200 230 0 0 {name=l30 lab=r8n}
T {C1bn} 1140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=Cr1c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l31 lab=pn}
C {lab_pin.sym} 1400 230 0 0 {name=l32 lab=pn}
T {dummy} 1340 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cr2c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=pp}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=pp}
T {dummy} -60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cr2c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 200 430 0 0 {name=l36 lab=rp}
T {C1ap} 140 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=Cr2c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l37 lab=t2p}
C {lab_pin.sym} 400 430 0 0 {name=l38 lab=q2p}
T {C2bp} 340 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=Cr2c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 600 430 0 0 {name=l40 lab=qp}
T {C2ap} 540 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=Cr2c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=pp}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=outp}
T {C4p} 740 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Cr2c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l43 lab=pn}
C {lab_pin.sym} 1000 430 0 0 {name=l44 lab=pn}
T {dummy} 940 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=Cr2c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l45 lab=xn}
C {lab_pin.sym} 1200 430 0 0 {name=l46 lab=rn}
T {C1an} 1140 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=Cr2c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l47 lab=pn}
C {lab_pin.sym} 1400 430 0 0 {name=l48 lab=pn}
T {dummy} 1340 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cr3c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=pp}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=pp}
T {dummy} -60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=Cr3c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 200 630 0 0 {name=l52 lab=rn}
T {C1an} 140 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cr3c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=pp}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=pp}
T {dummy} 340 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Cr3c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l55 lab=pn}
C {lab_pin.sym} 600 630 0 0 {name=l56 lab=outn}
T {C4n} 540 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cr3c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 800 630 0 0 {name=l58 lab=qn}
T {C2an} 740 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cr3c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l59 lab=t2n}
C {lab_pin.sym} 1000 630 0 0 {name=l60 lab=q2n}
T {C2bn} 940 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Cr3c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=xp}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=rp}
T {C1ap} 1140 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=Cr3c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l63 lab=pn}
C {lab_pin.sym} 1400 630 0 0 {name=l64 lab=pn}
T {dummy} 1340 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cr4c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l65 lab=pp}
C {lab_pin.sym} 0 830 0 0 {name=l66 lab=pp}
T {dummy} -60 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=Cr4c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l67 lab=t8n}
C {lab_pin.sym} 200 830 0 0 {name=l68 lab=r8n}
T {C1bn} 140 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=Cr4c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l69 lab=t8p}
C {lab_pin.sym} 400 830 0 0 {name=l70 lab=r8p}
T {C1bp} 340 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cr4c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 600 830 0 0 {name=l72 lab=rn}
T {C1an} 540 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=Cr4c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l73 lab=xp}
C {lab_pin.sym} 800 830 0 0 {name=l74 lab=rp}
T {C1ap} 740 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=Cr4c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l75 lab=t8n}
C {lab_pin.sym} 1000 830 0 0 {name=l76 lab=r8n}
T {C1bn} 940 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cr4c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l77 lab=t8p}
C {lab_pin.sym} 1200 830 0 0 {name=l78 lab=r8p}
T {C1bp} 1140 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=Cr4c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l79 lab=pn}
C {lab_pin.sym} 1400 830 0 0 {name=l80 lab=pn}
T {dummy} 1340 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cr5c0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=pp}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=pp}
T {dummy} -60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=Cr5c1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l83 lab=pp}
C {lab_pin.sym} 200 1030 0 0 {name=l84 lab=pp}
T {dummy} 140 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=Cr5c2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l85 lab=pp}
C {lab_pin.sym} 400 1030 0 0 {name=l86 lab=pp}
T {dummy} 340 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=Cr5c3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l87 lab=pp}
C {lab_pin.sym} 600 1030 0 0 {name=l88 lab=pp}
T {dummy} 540 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=Cr5c4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l89 lab=pn}
C {lab_pin.sym} 800 1030 0 0 {name=l90 lab=pn}
T {dummy} 740 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=Cr5c5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l91 lab=pn}
C {lab_pin.sym} 1000 1030 0 0 {name=l92 lab=pn}
T {dummy} 940 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=Cr5c6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l93 lab=pn}
C {lab_pin.sym} 1200 1030 0 0 {name=l94 lab=pn}
T {dummy} 1140 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=Cr5c7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l95 lab=pn}
C {lab_pin.sym} 1400 1030 0 0 {name=l96 lab=pn}
T {dummy} 1340 940 0 0 0.25 0.25 {}
