v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py core
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=avdd dir=inout}
L 4 -100 -110 -80 -110 {}
T {avdd} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=avss dir=inout}
L 4 -100 -90 -80 -90 {}
T {avss} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=dvdd dir=inout}
L 4 -100 -70 -80 -70 {}
T {dvdd} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=dvss dir=inout}
L 4 -100 -50 -80 -50 {}
T {dvss} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
L 4 -100 10 -80 10 {}
T {ibias} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=outp dir=out}
L 4 -100 30 -80 30 {}
T {outp} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outn dir=out}
L 4 100 -110 80 -110 {}
T {outn} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=phi1 dir=in}
L 4 100 -90 80 -90 {}
T {phi1} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=phi1a dir=in}
L 4 100 -70 80 -70 {}
T {phi1a} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=phi2 dir=in}
L 4 100 -50 80 -50 {}
T {phi2} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=phi2a dir=in}
L 4 100 -30 80 -30 {}
T {phi2a} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=phi2h dir=in}
L 4 100 -10 80 -10 {}
T {phi2h} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=xp dir=inout}
L 4 100 10 80 10 {}
T {xp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=xn dir=inout}
L 4 100 30 80 30 {}
T {xn} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vcmfb dir=inout}
L 4 100 50 80 50 {}
T {vcmfb} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=mode2 dir=in}
L 4 100 70 80 70 {}
T {mode2} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=mode8 dir=in}
L 4 100 90 80 90 {}
T {mode8} 75 84 0 1 0.2 0.2 {}
T {@symname} -75 -155 0 0 0.25 0.25 {}
T {@name} -75 135 0 0 0.25 0.25 {}
