v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py bias
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=avdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {avdd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=avss dir=inout}
L 4 -100 -40 -80 -40 {}
T {avss} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
L 4 -100 -20 -80 -20 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vbn dir=out}
L 4 100 -60 80 -60 {}
T {vbn} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbnc dir=out}
L 4 100 -40 80 -40 {}
T {vbnc} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=out}
L 4 100 -20 80 -20 {}
T {vbp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbpc dir=out}
L 4 100 0 80 0 {}
T {vbpc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vicm dir=out}
L 4 100 20 80 20 {}
T {vicm} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcmb dir=out}
L 4 100 40 80 40 {}
T {vcmb} 75 34 0 1 0.2 0.2 {}
T {@symname} -75 -105 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.25 0.25 {}
