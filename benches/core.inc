* Howcap analog core fixture
* The phases come from pulse sources in place of the clock generator's transistors, with its measured
* timing at tt (0.37 ns after the clock edge, 0.1 ns transitions), into the real phase drivers of the
* switch block. Cycle 0 begins at 281.25 ns as in the stage fixture, and reset holds phi1, phi1a and
* phi2a high before it. The ADC strobe would fall at 1188.4 ns + (n - 1) us for sample n.
.include build/cells/core.spice

Xdut avdd 0 dvdd 0 inp inn ibias outp outn phi1 phi1a phi2 phi2a xp xn vcmfb core

* Phases, scaled to the digital supply
Vunitreset unitreset 0 dc 0 pwl(0 1 281.57n 1 281.67n 0)
Vunit1 unit1 0 dc 1 pulse(0 1 281.57n 0.1n 0.1n 437.4n 1u)
Vunit1a unit1a 0 dc 1 pulse(0 1 281.57n 0.1n 0.1n 374.9n 1u)
Vunit2 unit2 0 dc 0 pulse(0 1 781.57n 0.1n 0.1n 437.4n 1u)
Vunit2a unit2a 0 dc 0 pulse(0 1 781.57n 0.1n 0.1n 374.9n 1u)
Bphi1 phi1 0 v = (v(unit1) + v(unitreset) - v(unit1) * v(unitreset)) * v(dvdd)
Bphi1a phi1a 0 v = (v(unit1a) + v(unitreset) - v(unit1a) * v(unitreset)) * v(dvdd)
Bphi2 phi2 0 v = v(unit2) * v(dvdd)
Bphi2a phi2a 0 v = (v(unit2a) + v(unitreset) - v(unit2a) * v(unitreset)) * v(dvdd)

* CMFB start
* A steady-state figure needs the CMFB settled, which from vcmfb at 0 V takes about eight samples.
* During reset a switch holds vcmfb at the level its capacitors settle to, vcmb plus the output
* common mode less the input's, and then opens for good. It is open in .op and .noise.
Vcmfbhold cmfbhold 0 dc 0 pwl(0 1 200n 1 201n 0)
Bcmfbstart cmfbstart 0 v = v(xdut.vcmb) + (v(outp) + v(outn)) / 2 - (v(inp) + v(inn)) / 2
Scmfbstart cmfbstart vcmfb cmfbhold 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Source resistance and ADC sampling capacitors
* The source resistors are noiseless because their noise belongs to the source, not to the stage.
Rsourcep sp inp 5k noisy=0
Rsourcen sn inn 5k noisy=0
Cadcp outp 0 2p
Cadcn outn 0 2p
