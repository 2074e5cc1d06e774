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
L 4 -80 -250 80 -250 {}
L 4 80 -250 80 250 {}
L 4 80 250 -80 250 {}
L 4 -80 250 -80 -250 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=dvdd dir=inout}
L 4 -100 -230 -80 -230 {}
T {dvdd} -75 -236 0 0 0.2 0.2 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=dvss dir=inout}
L 4 -100 -210 -80 -210 {}
T {dvss} -75 -216 0 0 0.2 0.2 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=avdd dir=inout}
L 4 -100 -190 -80 -190 {}
T {avdd} -75 -196 0 0 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=avss dir=inout}
L 4 -100 -170 -80 -170 {}
T {avss} -75 -176 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=inp dir=in}
L 4 -100 -150 -80 -150 {}
T {inp} -75 -156 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=inn dir=in}
L 4 -100 -130 -80 -130 {}
T {inn} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=rp dir=inout}
L 4 -100 -110 -80 -110 {}
T {rp} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=rn dir=inout}
L 4 -100 -90 -80 -90 {}
T {rn} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=qp dir=inout}
L 4 -100 -70 -80 -70 {}
T {qp} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=qn dir=inout}
L 4 -100 -50 -80 -50 {}
T {qn} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pp dir=inout}
L 4 -100 -30 -80 -30 {}
T {pp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pn dir=inout}
L 4 -100 -10 -80 -10 {}
T {pn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=xp dir=inout}
L 4 -100 10 -80 10 {}
T {xp} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -232.5 102.5 -227.5 {name=xn dir=inout}
L 4 100 -230 80 -230 {}
T {xn} 75 -236 0 1 0.2 0.2 {}
B 5 97.5 -212.5 102.5 -207.5 {name=outp dir=in}
L 4 100 -210 80 -210 {}
T {outp} 75 -216 0 1 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=outn dir=in}
L 4 100 -190 80 -190 {}
T {outn} 75 -196 0 1 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=vicm dir=in}
L 4 100 -170 80 -170 {}
T {vicm} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=phi1 dir=in}
L 4 100 -150 80 -150 {}
T {phi1} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=phi1a dir=in}
L 4 100 -130 80 -130 {}
T {phi1a} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=phi2 dir=in}
L 4 100 -110 80 -110 {}
T {phi2} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=phi2a dir=in}
L 4 100 -90 80 -90 {}
T {phi2a} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=phi2h dir=in}
L 4 100 -70 80 -70 {}
T {phi2h} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=p1 dir=out}
L 4 100 -50 80 -50 {}
T {p1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=p1b dir=out}
L 4 100 -30 80 -30 {}
T {p1b} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=p2 dir=out}
L 4 100 -10 80 -10 {}
T {p2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=p2b dir=out}
L 4 100 10 80 10 {}
T {p2b} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=r8p dir=inout}
L 4 100 30 80 30 {}
T {r8p} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=r8n dir=inout}
L 4 100 50 80 50 {}
T {r8n} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=t8p dir=inout}
L 4 100 70 80 70 {}
T {t8p} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=t8n dir=inout}
L 4 100 90 80 90 {}
T {t8n} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=q2p dir=inout}
L 4 100 110 80 110 {}
T {q2p} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=q2n dir=inout}
L 4 100 130 80 130 {}
T {q2n} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=t2p dir=inout}
L 4 100 150 80 150 {}
T {t2p} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=t2n dir=inout}
L 4 100 170 80 170 {}
T {t2n} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=mode2 dir=in}
L 4 100 190 80 190 {}
T {mode2} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=mode8 dir=in}
L 4 100 210 80 210 {}
T {mode8} 75 204 0 1 0.2 0.2 {}
T {@symname} -75 -275 0 0 0.25 0.25 {}
T {@name} -75 255 0 0 0.25 0.25 {}
