* Howcap model fit, gain sequence and step
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Inputs in units of 1/gain V, so that every mode sees the same outputs
* +0.5 for samples 1 to 3, zero for 4 to 6, -0.5 for 7 to 9, then a full-scale step of the output,
* -0.6 for sample 10, +0.6 for 11 and -0.6 for 12. Each change falls inside phase 1.
Vsp sp 0 pwl(0 {0.9 + 0.25 / gain} 8.48u {0.9 + 0.25 / gain} 8.481u 0.9 11.48u 0.9 11.481u {0.9 - 0.25 / gain}
+ 14.48u {0.9 - 0.25 / gain} 14.481u {0.9 - 0.3 / gain} 15.48u {0.9 - 0.3 / gain} 15.481u {0.9 + 0.3 / gain}
+ 16.48u {0.9 + 0.3 / gain} 16.481u {0.9 - 0.3 / gain})
Vsn sn 0 pwl(0 {0.9 - 0.25 / gain} 8.48u {0.9 - 0.25 / gain} 8.481u 0.9 11.48u 0.9 11.481u {0.9 + 0.25 / gain}
+ 14.48u {0.9 + 0.25 / gain} 14.481u {0.9 + 0.3 / gain} 15.48u {0.9 + 0.3 / gain} 15.481u {0.9 - 0.3 / gain}
+ 16.48u {0.9 - 0.3 / gain} 16.481u {0.9 + 0.3 / gain})

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn) v(mode2) v(mode8)

* Limit the step to 2 ns
* Against a 1 ns limit at tt, the time constant moved 0.2% and the held samples less than 0.1 uV.
tran 0.5n 17.3u 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read the mode bits
meas tran mode2_v find v(mode2) at=1u
meas tran mode8_v find v(mode8) at=1u
echo "modes: mode2=$&mode2_v mode8=$&mode8_v"

* Read every strobe
let cycle0 = 5.28157e-6
let index = 0
while index < 12
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  let number = index + 1
  echo "sample: index=$&number vin=$&source vout=$&value"
  let index = index + 1
end

* Time the 10% and 1% error crossings of the rising and falling steps
* The error falls by ln(10) time constants between them, which leaves out the slewing at the start
* of phase 2.
let tau = vector(2)
let done = 0
let index = 0
while index < 2
  let rise = cycle0 + (index + 10) * 1e-6 + 500e-9
  let before = rise - 2e-9
  let strobe = rise + 406.25e-9
  meas tran start find vdiff at=$&before
  meas tran final find vdiff at=$&strobe
  let level_10 = final - 0.1 * (final - start)
  let level_1 = final - 0.01 * (final - start)
  let t_10 = -1
  let t_1 = -1
  meas tran t_10 when vdiff=$&level_10 cross=1 td=$&rise
  meas tran t_1 when vdiff=$&level_1 cross=1 td=$&rise
  if t_10 > rise and t_1 > t_10
    let tau[index] = (t_1 - t_10) / ln(10) * 1e9
    let done = done + 1
  end
  let step = final - start
  echo "step: index=$&index start=$&start final=$&final step=$&step"
  let index = index + 1
end

if done = 2
  let rise_ns = tau[0]
  let fall_ns = tau[1]
  echo "tau_rise_ns = $&rise_ns"
  echo "tau_fall_ns = $&fall_ns"
else
  echo "only $&done of 2 settling edges were timed"
end
.endc
.end
