* Howcap analog core fixture
* The phases come from pulse sources in place of the clock generator's transistors, with its measured
* timing at tt (0.32 ns after the clock edge, 0.1 ns transitions), into the real phase drivers of the
* switch block. Reset holds phi1, phi1a and phi2a high and phi2h low until the first clock edge
* after treset, which must be a multiple of 62.5 ns, while phi2 keeps running at the sample rate as the
* clock generator's counter does. Cycle 0 starts there, at treset + 31.57 ns, and the ADC strobe of
* sample n would fall 906.25 ns + (n - 1) us later.
*
* The mode bits follow the bench's gain parameter (2, 4 or 8). A gain-change bench sets two more
* parameters after this include, because the last definition of a parameter wins:
*   .param gainnext=8
*   .param tgainchange={tcycle0 + 3u + 125n}
* The bits then take the code of gainnext at tgainchange, which should be the edge that begins cycle 2
* of a sample (tcycle0 + n us + 125 ns, already 0.32 ns after the clock edge), as in the clock generator.
* A bench that needs another sequence can drive the nets unitmode2 and unitmode8 (0 to 1) itself
* in a copy of this fixture.
.include build/cells/core.spice

Xdut avdd 0 dvdd 0 inp inn ibias outp outn phi1 phi1a phi2 phi2a phi2h xp xn vcmfb mode2 mode8 core

* Phases, scaled to the digital supply
.param tcycle0 = {treset + 31.57n}
Vunitreset unitreset 0 dc 0 pwl(0 1 {tcycle0} 1 {tcycle0 + 0.1n} 0)
Vunit1 unit1 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 437.4n 1u)
Vunit1a unit1a 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 374.9n 1u)
Vunit2 unit2 0 dc 0 pulse(0 1 {tcycle0 + 500n - 1u * floor((tcycle0 + 500n) / 1u)} 0.1n 0.1n 437.4n 1u)
Vunit2a unit2a 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 374.9n 1u)
Vunit2h unit2h 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 499.9n 1u)
Bphi1 phi1 0 v = max(v(unit1), v(unitreset)) * v(dvdd)
Bphi1a phi1a 0 v = max(v(unit1a), v(unitreset)) * v(dvdd)
Bphi2 phi2 0 v = v(unit2) * v(dvdd)
Bphi2a phi2a 0 v = max(v(unit2a), v(unitreset)) * v(dvdd)
Bphi2h phi2h 0 v = v(unit2h) * (1 - v(unitreset)) * v(dvdd)

* Mode bits, scaled to the digital supply
.param gainnext = {gain}
.param tgainchange = 1
Vunitmode2 unitmode2 0 pwl(0 {gain == 2} {tgainchange} {gain == 2} {tgainchange + 0.1n} {gainnext == 2})
Vunitmode8 unitmode8 0 pwl(0 {gain == 8} {tgainchange} {gain == 8} {tgainchange + 0.1n} {gainnext == 8})
Bmode2 mode2 0 v = v(unitmode2) * v(dvdd)
Bmode8 mode8 0 v = v(unitmode8) * v(dvdd)

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Source resistance and ADC sampling capacitors
* The source resistors are noiseless because their noise belongs to the source, not to the stage.
.param rsource=5k
Rsourcep sp inp {rsource} noisy=0
Rsourcen sn inn {rsource} noisy=0
Cadcp outp 0 2p
Cadcn outn 0 2p
