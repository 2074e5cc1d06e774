* Howcap stage fixture
.include build/cells/howcap.spice
.include build/clkgen/clkgen.spice

Xdut avdd 0 dvdd 0 inp inn outp outn clk rst_n ibias sample gain1 gain0 howcap

* Master clock and reset, scaled to the digital supply
Vclock clock_unit 0 pulse(0 1 31.25n 1n 1n 30.25n 62.5n)
Bclk clk 0 v = v(clock_unit) * v(dvdd)
Vreset reset_unit 0 pwl(0 0 {treset} 0 {treset + 1n} 1)
Brst rst_n 0 v = v(reset_unit) * v(dvdd)
Ehalf half 0 dvdd 0 0.5

* Gain pins from the bench's gain (2, 4 or 8), scaled to the digital supply
* A gain-change bench sets gainnext and tgainchange after this include, because the last definition
* of a parameter wins. The clock generator registers the pins at the edge that begins cycle 0.
.param gainnext = {gain}
.param tgainchange = 1
Vunitgain1 unitgain1 0 pwl(0 {gain == 8} {tgainchange} {gain == 8} {tgainchange + 1n} {gainnext == 8})
Vunitgain0 unitgain0 0 pwl(0 {gain == 2} {tgainchange} {gain == 2} {tgainchange + 1n} {gainnext == 2})
Bgain1 gain1 0 v = v(unitgain1) * v(dvdd)
Bgain0 gain0 0 v = v(unitgain0) * v(dvdd)

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Source resistance and ADC sampling capacitors
Rsourcep sp inp 5k
Rsourcen sn inn 5k
Cadcp outp 0 2p
Cadcn outn 0 2p

* Simulator accuracy
* Keep trtol at the default of 7. From trtol 20 up, a step through a clock edge can flip the
* clock generator's flip-flops before their clock moves, and the counter skips a state at ff, 1.62 V, 125 C.
.options reltol=1e-4 method=gear trtol=7
