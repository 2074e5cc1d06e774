v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py ota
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
B 5 -102.5 -92.5 -97.5 -87.5 {name=avdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {avdd} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=avss dir=inout}
L 4 -100 -70 -80 -70 {}
T {avss} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=xp dir=in}
L 4 -100 -50 -80 -50 {}
T {xp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=xn dir=in}
L 4 -100 -30 -80 -30 {}
T {xn} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
L 4 100 -90 80 -90 {}
T {outp} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=out}
L 4 100 -70 80 -70 {}
T {outn} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vcmfb dir=in}
L 4 100 -50 80 -50 {}
T {vcmfb} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=in}
L 4 100 -30 80 -30 {}
T {vbn} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbnc dir=in}
L 4 100 -10 80 -10 {}
T {vbnc} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=in}
L 4 100 10 80 10 {}
T {vbp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbpc dir=in}
L 4 100 30 80 30 {}
T {vbpc} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=mode8 dir=in}
L 4 100 50 80 50 {}
T {mode8} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vcmb dir=in}
L 4 100 70 80 70 {}
T {vcmb} 75 64 0 1 0.2 0.2 {}
T {@symname} -75 -135 0 0 0.25 0.25 {}
T {@name} -75 115 0 0 0.25 0.25 {}
