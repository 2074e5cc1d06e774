v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py switches
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=dvdd dir=inout}
L 4 -100 -130 -80 -130 {}
T {dvdd} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=dvss dir=inout}
L 4 -100 -110 -80 -110 {}
T {dvss} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=avdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {avdd} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=avss dir=inout}
L 4 -100 -70 -80 -70 {}
T {avss} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rp dir=inout}
L 4 -100 -10 -80 -10 {}
T {rp} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rn dir=inout}
L 4 -100 10 -80 10 {}
T {rn} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=qp dir=inout}
L 4 -100 30 -80 30 {}
T {qp} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=qn dir=inout}
L 4 -100 50 -80 50 {}
T {qn} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pp dir=inout}
L 4 -100 70 -80 70 {}
T {pp} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pn dir=inout}
L 4 -100 90 -80 90 {}
T {pn} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=xp dir=inout}
L 4 -100 110 -80 110 {}
T {xp} -75 104 0 0 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=xn dir=inout}
L 4 100 -130 80 -130 {}
T {xn} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outp dir=in}
L 4 100 -110 80 -110 {}
T {outp} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outn dir=in}
L 4 100 -90 80 -90 {}
T {outn} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vicm dir=in}
L 4 100 -70 80 -70 {}
T {vicm} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=phi1 dir=in}
L 4 100 -50 80 -50 {}
T {phi1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=phi1a dir=in}
L 4 100 -30 80 -30 {}
T {phi1a} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=phi2 dir=in}
L 4 100 -10 80 -10 {}
T {phi2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=phi2a dir=in}
L 4 100 10 80 10 {}
T {phi2a} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=phi2h dir=in}
L 4 100 30 80 30 {}
T {phi2h} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=p1 dir=out}
L 4 100 50 80 50 {}
T {p1} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=p1b dir=out}
L 4 100 70 80 70 {}
T {p1b} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=p2 dir=out}
L 4 100 90 80 90 {}
T {p2} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=p2b dir=out}
L 4 100 110 80 110 {}
T {p2b} 75 104 0 1 0.2 0.2 {}
T {@symname} -75 -175 0 0 0.25 0.25 {}
T {@name} -75 155 0 0 0.25 0.25 {}
