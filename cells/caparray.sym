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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rp dir=inout}
L 4 -100 -50 -80 -50 {}
T {rp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rn dir=inout}
L 4 -100 -30 -80 -30 {}
T {rn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=qp dir=inout}
L 4 -100 -10 -80 -10 {}
T {qp} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=qn dir=inout}
L 4 -100 10 -80 10 {}
T {qn} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pp dir=inout}
L 4 -100 30 -80 30 {}
T {pp} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=pn dir=inout}
L 4 100 -50 80 -50 {}
T {pn} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=xp dir=inout}
L 4 100 -30 80 -30 {}
T {xp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=xn dir=inout}
L 4 100 -10 80 -10 {}
T {xn} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=inout}
L 4 100 10 80 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=inout}
L 4 100 30 80 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
T {@symname} -75 -95 0 0 0.25 0.25 {}
T {@name} -75 75 0 0 0.25 0.25 {}
