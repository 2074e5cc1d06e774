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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=avdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {avdd} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=avss dir=inout}
L 4 -100 -60 -80 -60 {}
T {avss} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=xp dir=in}
L 4 -100 -40 -80 -40 {}
T {xp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=xn dir=in}
L 4 -100 -20 -80 -20 {}
T {xn} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=out}
L 4 100 -80 80 -80 {}
T {outp} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
L 4 100 -60 80 -60 {}
T {outn} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcmfb dir=in}
L 4 100 -40 80 -40 {}
T {vcmfb} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=in}
L 4 100 -20 80 -20 {}
T {vbn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbnc dir=in}
L 4 100 0 80 0 {}
T {vbnc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=in}
L 4 100 20 80 20 {}
T {vbp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbpc dir=in}
L 4 100 40 80 40 {}
T {vbpc} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=mode8 dir=in}
L 4 100 60 80 60 {}
T {mode8} 75 54 0 1 0.2 0.2 {}
T {@symname} -75 -125 0 0 0.25 0.25 {}
T {@name} -75 105 0 0 0.25 0.25 {}
