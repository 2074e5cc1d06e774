* Howcap stage fixture
.include build/cells/howcap.spice
.include build/clkgen/clkgen.spice

Xdut avdd 0 dvdd 0 inp inn outp outn clk rst_n ibias sample howcap

* Master clock and reset, scaled to the digital supply
Vclock clock_unit 0 pulse(0 1 31.25n 1n 1n 30.25n 62.5n)
Bclk clk 0 v = v(clock_unit) * v(dvdd)
Vreset reset_unit 0 pwl(0 0 {treset} 0 {treset + 1n} 1)
Brst rst_n 0 v = v(reset_unit) * v(dvdd)
Ehalf half 0 dvdd 0 0.5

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
