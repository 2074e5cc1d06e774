* Howcap input current in reset
.param vin=0
.param treset=5.25u
.include build/cells/core.spice

Xdut avdd 0 dvdd 0 inp inn ibias outp outn phi1 phi1a phi2 phi2a phi2h xp xn vcmfb 0 0 core

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing
* The phases follow the clock edges 0.32 ns late with 0.1 ns transitions, as the clock generator's
* measured timing gives at tt. A short reset at power-up is followed by three samples of operation
* from tcycle0. rst_n falls in cycle 3 of sample 4, so that reset begins at the edge that starts cycle 4,
* and it rises so that the edge which ends reset comes treset after that.
.param tcycle0 = 281.57n
.param tfall = {tcycle0 + 3u + 200n}
.param tbegin = {tcycle0 + 3u + 250n}
.param tend = {tbegin + treset}
Vtiming timing 0 {tfall}
Vtimingend timingend 0 {tend}

* Phases in operation and in reset, scaled to the digital supply
* In reset phi1, phi1a and phi2a are held high and phi2h low, while phi2 keeps its running count.
Vunitreset unitreset 0 dc 1 pwl(0 1 {tcycle0} 1 {tcycle0 + 0.1n} 0 {tbegin} 0 {tbegin + 0.1n} 1)
Vunit1 unit1 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 437.4n 1u)
Vunit1a unit1a 0 dc 1 pulse(0 1 {tcycle0} 0.1n 0.1n 374.9n 1u)
Vunit2 unit2 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 437.4n 1u)
Vunit2a unit2a 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 374.9n 1u)
Vunit2h unit2h 0 dc 0 pulse(0 1 {tcycle0 + 500n} 0.1n 0.1n 499.9n 1u)
Bphi1 phi1 0 v = max(v(unit1), v(unitreset)) * v(dvdd)
Bphi1a phi1a 0 v = max(v(unit1a), v(unitreset)) * v(dvdd)
Bphi2 phi2 0 v = v(unit2) * v(dvdd)
Bphi2a phi2a 0 v = max(v(unit2a), v(unitreset)) * v(dvdd)
Bphi2h phi2h 0 v = v(unit2h) * (1 - v(unitreset)) * v(dvdd)

* Bias current from a reference supply of its own
Vreference reference 0 {vdd}
Ibias reference ibias 20u

* Differential input vin at 0.9 V through the 5 kOhm sources, and the ADC sampling capacitors
Vsp sp 0 {0.9 + vin / 2}
Vsn sn 0 {0.9 - vin / 2}
Rsourcep sp inp 5k
Rsourcen sn inn 5k
Cadcp outp 0 2p
Cadcn outn 0 2p

.options reltol=1e-4 method=gear

.control
set num_threads=1
let start = @vtiming[dc]
let stop = @vtimingend[dc]
save @rsourcep[i] @rsourcen[i] v(outp) v(outn)
tran 0.5n $&stop 0 2n
let current_p = @rsourcep[i]
let current_n = @rsourcen[i]

* Average each pin current over every microsecond from the fall of rst_n to the end of reset,
* with a start every 62.5 ns
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let worst = 0
let worst_from = start
let windows = 0
let missed = 0
let from = start
while from + 1e-6 <= stop + 1e-12
  let to = from + 1e-6
  let mean_p = -1e3
  let mean_n = -1e3
  meas tran mean_p avg current_p from=$&from to=$&to
  meas tran mean_n avg current_n from=$&from to=$&to
  if mean_p < -1e2 or mean_n < -1e2
    let missed = missed + 1
  else
    let larger = max(abs(mean_p), abs(mean_n))
    if larger > worst
      let worst = larger
      let worst_from = from
    end
  end
  let windows = windows + 1
  let from = from + 62.5e-9
end

if windows > 0 and missed = 0
  let current_ua = worst * 1e6
  let window_ns = (worst_from - start) * 1e9
  echo "windows: count=$&windows worst_from_ns=$&window_ns"
  echo "current_ua = $&current_ua"
else
  echo "$&missed of $&windows windows not averaged"
end
.endc
.end
