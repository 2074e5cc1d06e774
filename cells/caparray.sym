v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py caparray
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=rp dir=inout}
L 4 -100 -90 -80 -90 {}
T {rp} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=rn dir=inout}
L 4 -100 -70 -80 -70 {}
T {rn} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=qp dir=inout}
L 4 -100 -50 -80 -50 {}
T {qp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=qn dir=inout}
L 4 -100 -30 -80 -30 {}
T {qn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pp dir=inout}
L 4 -100 -10 -80 -10 {}
T {pp} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pn dir=inout}
L 4 -100 10 -80 10 {}
T {pn} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=xp dir=inout}
L 4 -100 30 -80 30 {}
T {xp} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=xn dir=inout}
L 4 -100 50 -80 50 {}
T {xn} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=outp dir=inout}
L 4 -100 70 -80 70 {}
T {outp} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outn dir=inout}
L 4 100 -90 80 -90 {}
T {outn} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=r8p dir=inout}
L 4 100 -70 80 -70 {}
T {r8p} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=r8n dir=inout}
L 4 100 -50 80 -50 {}
T {r8n} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=t8p dir=inout}
L 4 100 -30 80 -30 {}
T {t8p} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=t8n dir=inout}
L 4 100 -10 80 -10 {}
T {t8n} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=q2p dir=inout}
L 4 100 10 80 10 {}
T {q2p} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=q2n dir=inout}
L 4 100 30 80 30 {}
T {q2n} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=t2p dir=inout}
L 4 100 50 80 50 {}
T {t2p} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=t2n dir=inout}
L 4 100 70 80 70 {}
T {t2n} 75 64 0 1 0.2 0.2 {}
T {@symname} -75 -135 0 0 0.25 0.25 {}
T {@name} -75 115 0 0 0.25 0.25 {}
