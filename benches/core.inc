* Howcap analog core fixture
* The phases come from pulse sources in place of the clock generator's transistors, with its measured
* timing at tt (0.32 ns after the clock edge, 0.1 ns transitions), into the real phase drivers of the
* switch block. Reset holds phi1, phi1a, phi2 and phi2a high and phi2h low until the first clock edge
* after treset, which must be a multiple of 62.5 ns. Cycle 0 starts there, at treset + 31.57 ns, and
* the ADC strobe of sample n would fall 906.25 ns + (n - 1) us later.
.include build/cells/core.spice

Xdut avdd 0 dvdd 0 inp inn ibias outp outn phi1 phi1a phi2 phi2a phi2h xp xn vcmfb core

* Phases, scaled to the digital supply
.param tcycle0 = {treset + 31.57n}
Vunitreset unitreset 0 dc 0 pwl(0 1 {tcycle0} 1 {tcycle0 + 0.1n} 0)
Vunit1 unit1 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 437.4n 1u)
Vunit1a unit1a 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 374.9n 1u)
Vunit2 unit2 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 437.4n 1u)
Vunit2a unit2a 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 374.9n 1u)
Vunit2h unit2h 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 499.9n 1u)
Bphi1 phi1 0 v = max(v(unit1), v(unitreset)) * v(dvdd)
Bphi1a phi1a 0 v = max(v(unit1a), v(unitreset)) * v(dvdd)
Bphi2 phi2 0 v = max(v(unit2), v(unitreset)) * v(dvdd)
Bphi2a phi2a 0 v = max(v(unit2a), v(unitreset)) * v(dvdd)
Bphi2h phi2h 0 v = v(unit2h) * (1 - v(unitreset)) * v(dvdd)

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Source resistance and ADC sampling capacitors
* The source resistors are noiseless because their noise belongs to the source, not to the stage.
Rsourcep sp inp 5k noisy=0
Rsourcen sn inn 5k noisy=0
Cadcp outp 0 2p
Cadcn outn 0 2p
