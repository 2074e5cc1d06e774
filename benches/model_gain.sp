* Howcap model fit, gain sequence
.param treset=2.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* +0.125 V differential for samples 1 to 3, zero for 4 to 6, -0.125 V for 7 to 9
Vsp sp 0 pwl(0 0.9625 5.48u 0.9625 5.481u 0.9 8.48u 0.9 8.481u 0.8375)
Vsn sn 0 pwl(0 0.8375 5.48u 0.8375 5.481u 0.9 8.48u 0.9 8.481u 0.9625)

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 11.3u 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
let cycle0 = 2.28157e-6
let index = 0
while index < 9
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  let number = index + 1
  echo "sample: index=$&number vin=$&source vout=$&value"
  let index = index + 1
end
.endc
.end
