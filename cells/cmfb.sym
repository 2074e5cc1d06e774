v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py cmfb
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
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=in}
L 4 -100 -20 -80 -20 {}
T {outp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=in}
L 4 -100 0 -80 0 {}
T {outn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
L 4 -100 20 -80 20 {}
T {inp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
L 4 -100 40 -80 40 {}
T {inn} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vcmfb dir=out}
L 4 100 -60 80 -60 {}
T {vcmfb} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcmb dir=in}
L 4 100 -40 80 -40 {}
T {vcmb} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p1 dir=in}
L 4 100 -20 80 -20 {}
T {p1} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1b dir=in}
L 4 100 0 80 0 {}
T {p1b} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=p2 dir=in}
L 4 100 20 80 20 {}
T {p2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=p2b dir=in}
L 4 100 40 80 40 {}
T {p2b} 75 34 0 1 0.2 0.2 {}
T {@symname} -75 -105 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.25 0.25 {}
