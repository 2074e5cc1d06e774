* Howcap model comparison ramp
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Step from -0.6/gain to +0.6/gain V differential in 32 equal steps, one a sample
* Each step takes 1 ns inside phase 1, from 6.48 us on.
Bramp ramp 0 v = {-0.6 / gain} + {1.2 / gain / 31} * min(floor(max((time - 6.48u) / 1u, 0))
+ + min((max((time - 6.48u) / 1u, 0) - floor(max((time - 6.48u) / 1u, 0))) * 1000, 1), 31)
Bsp sp 0 v = 0.9 + v(ramp) / 2
Bsn sn 0 v = 0.9 - v(ramp) / 2

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)

* Limit the step to 5 ns
* The phase edges set their own breakpoints. Against a 2 ns limit at tt, every strobe moved at most
* 1 uV in gain 4 and 4 uV in gain 8, where a 10 ns limit moved the first strobe 17 uV.
tran 0.5n 37.3u 0 5n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
let cycle0 = 5.28157e-6
let index = 0
while index < 32
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  let number = index + 1
  echo "sample: index=$&number vin=$&source vout=$&value"
  let index = index + 1
end
.endc
.end
