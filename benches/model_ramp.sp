* Howcap model comparison ramp
.param treset=2.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Step from -0.15 V to +0.15 V differential in 32 equal steps, one a sample
* Each step takes 1 ns inside phase 1, from 3.48 us on.
Bramp ramp 0 v = -0.15 + 0.3 / 31 * min(floor(max((time - 3.48u) / 1u, 0))
+ + min((max((time - 3.48u) / 1u, 0) - floor(max((time - 3.48u) / 1u, 0))) * 1000, 1), 31)
Bsp sp 0 v = 0.9 + v(ramp) / 2
Bsn sn 0 v = 0.9 - v(ramp) / 2

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 34.3u 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
let cycle0 = 2.28157e-6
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
