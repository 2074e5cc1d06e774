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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=clk dir=in}
L 4 -100 -50 -80 -50 {}
T {clk} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst_n dir=in}
L 4 -100 -30 -80 -30 {}
T {rst_n} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=dvdd dir=inout}
L 4 -100 -10 -80 -10 {}
T {dvdd} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dvss dir=inout}
L 4 -100 10 -80 10 {}
T {dvss} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=phi1 dir=out}
L 4 100 -50 80 -50 {}
T {phi1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=phi1a dir=out}
L 4 100 -30 80 -30 {}
T {phi1a} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=phi2 dir=out}
L 4 100 -10 80 -10 {}
T {phi2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=phi2a dir=out}
L 4 100 10 80 10 {}
T {phi2a} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=sample dir=out}
L 4 100 30 80 30 {}
T {sample} 75 24 0 1 0.2 0.2 {}
T {@symname} -75 -95 0 0 0.25 0.25 {}
T {@name} -75 75 0 0 0.25 0.25 {}
