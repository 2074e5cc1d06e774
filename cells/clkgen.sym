v {xschem version=3.4.5 file_version=1.2
* Written by scripts/make_symbol.py clkgen
}
G {}
K {type=primitive
format="@name @pinlist clkgen"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
L 4 -100 -80 -80 -80 {}
T {clk} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rst_n dir=in}
L 4 -100 -60 -80 -60 {}
T {rst_n} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gain1 dir=in}
L 4 -100 -40 -80 -40 {}
T {gain1} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gain0 dir=in}
L 4 -100 -20 -80 -20 {}
T {gain0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dvdd dir=inout}
L 4 -100 0 -80 0 {}
T {dvdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dvss dir=inout}
L 4 -100 20 -80 20 {}
T {dvss} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=phi1 dir=out}
L 4 100 -80 80 -80 {}
T {phi1} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=phi1a dir=out}
L 4 100 -60 80 -60 {}
T {phi1a} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=phi2 dir=out}
L 4 100 -40 80 -40 {}
T {phi2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=phi2a dir=out}
L 4 100 -20 80 -20 {}
T {phi2a} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=phi2h dir=out}
L 4 100 0 80 0 {}
T {phi2h} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sample dir=out}
L 4 100 20 80 20 {}
T {sample} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=mode2 dir=out}
L 4 100 40 80 40 {}
T {mode2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=mode8 dir=out}
L 4 100 60 80 60 {}
T {mode8} 75 54 0 1 0.2 0.2 {}
T {@symname} -75 -125 0 0 0.25 0.25 {}
T {@name} -75 105 0 0 0.25 0.25 {}
