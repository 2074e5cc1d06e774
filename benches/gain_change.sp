* Howcap gain change bench
.param treset=5.25u
.include build/cells/core.spice

Xdut avdd 0 dvdd 0 inp inn ibias outp outn phi1 phi1a phi2 phi2a phi2h xp xn vcmfb mode2 mode8 core

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing
* The phases and mode bits follow the clock edges 0.32 ns late with 0.1 ns transitions, as the clock
* generator's measured timing gives at tt. Cycle 0 of sample 1 starts at tcycle0, and the ADC strobe
* of sample n would fall 906.25 ns + (n - 1) us later.
.param tcycle0 = {treset + 31.57n}
Vcycle0 cycle0 0 {tcycle0}

* Phases, scaled to the digital supply
* In reset phi1, phi1a and phi2a are held high and phi2h low, while phi2 keeps running at the
* sample rate.
Vunitreset unitreset 0 dc 1 pwl(0 1 {tcycle0} 1 {tcycle0 + 0.1n} 0)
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

* Mode bits for the chain of gains 4, 2, 8, 4, 8, 2, 4
* Each bit changes at the edge that begins cycle 2 of samples 4, 8, 12, 16, 20 and 24.
Vunitmode2 unitmode2 0 dc 0 pwl(0 0
+ {tcycle0 + 3.125u} 0 {tcycle0 + 3.1251u} 1 {tcycle0 + 7.125u} 1 {tcycle0 + 7.1251u} 0
+ {tcycle0 + 19.125u} 0 {tcycle0 + 19.1251u} 1 {tcycle0 + 23.125u} 1 {tcycle0 + 23.1251u} 0)
Vunitmode8 unitmode8 0 dc 0 pwl(0 0
+ {tcycle0 + 7.125u} 0 {tcycle0 + 7.1251u} 1 {tcycle0 + 11.125u} 1 {tcycle0 + 11.1251u} 0
+ {tcycle0 + 15.125u} 0 {tcycle0 + 15.1251u} 1 {tcycle0 + 19.125u} 1 {tcycle0 + 19.1251u} 0)
Bmode2 mode2 0 v = v(unitmode2) * v(dvdd)
Bmode8 mode8 0 v = v(unitmode8) * v(dvdd)

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Full-scale input of each gain, its sign alternating, so that every change steps the output by 1.2 V
* The input changes 200 ns into phase 1 of the sample in which the mode bits change.
Vsp sp 0 pwl(0 0.975
+ {tcycle0 + 3.2u} 0.975 {tcycle0 + 3.201u} 0.75
+ {tcycle0 + 7.2u} 0.75 {tcycle0 + 7.201u} 0.9375
+ {tcycle0 + 11.2u} 0.9375 {tcycle0 + 11.201u} 0.825
+ {tcycle0 + 15.2u} 0.825 {tcycle0 + 15.201u} 0.9375
+ {tcycle0 + 19.2u} 0.9375 {tcycle0 + 19.201u} 0.75
+ {tcycle0 + 23.2u} 0.75 {tcycle0 + 23.201u} 0.975)
Vsn sn 0 pwl(0 0.825
+ {tcycle0 + 3.2u} 0.825 {tcycle0 + 3.201u} 1.05
+ {tcycle0 + 7.2u} 1.05 {tcycle0 + 7.201u} 0.8625
+ {tcycle0 + 11.2u} 0.8625 {tcycle0 + 11.201u} 0.975
+ {tcycle0 + 15.2u} 0.975 {tcycle0 + 15.201u} 0.8625
+ {tcycle0 + 19.2u} 0.8625 {tcycle0 + 19.201u} 1.05
+ {tcycle0 + 23.2u} 1.05 {tcycle0 + 23.201u} 0.825)

* Source resistance and ADC sampling capacitors
Rsourcep sp inp 5k
Rsourcen sn inn 5k
Cadcp outp 0 2p
Cadcn outn 0 2p

.options reltol=1e-4 method=gear

.control
set num_threads=1
let cycle0 = @vcycle0[dc]
let stop = cycle0 + 26.95e-6
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n $&stop 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let out = vector(27)
let in = vector(27)
let found = 0
let index = 0
while index < 27
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  let value = -1e3
  let source = -1e3
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  if value < -1e2 or source < -1e2
    echo "strobe $&index not read"
    break
  end
  let out[index] = value
  let in[index] = source
  let sample = index + 1
  echo "sample: index=$&sample vout=$&value vin=$&source"
  let found = sample
  let index = index + 1
end

* Compare the first sample at each new gain, the one after the change, with the third after it
if found = 27
  let worst = 0
  let change = 0
  while change < 6
    let changed = 3 + 4 * change
    let first = out[changed + 1]
    let later = out[changed + 3]
    let before = out[changed - 1]
    let error_mv = (first - later) * 1000
    let step = later - before
    let number = change + 1
    echo "change: index=$&number before=$&before first=$&first later=$&later step=$&step error_mv=$&error_mv"
    if abs(error_mv) > worst
      let worst = abs(error_mv)
    end
    let change = change + 1
  end
  let error_pct = worst / 1.2e3 * 100
  echo "error_mv = $&worst"
  echo "error_pct = $&error_pct"
else
  echo "only $&found of 27 strobes read"
end
.endc
.end
