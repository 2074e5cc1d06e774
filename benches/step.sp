* Howcap closed-loop settling time constant
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* -0.6/gain V differential for sample 1, +0.6/gain V for sample 2, -0.6/gain V for sample 3
* Each step falls inside phase 1, so phase 2 moves the output by 1.2 V.
Vsp sp 0 pwl(0 {0.9 - 0.3/gain} {tcycle0 + 1.2u} {0.9 - 0.3/gain} {tcycle0 + 1.201u} {0.9 + 0.3/gain}
+ {tcycle0 + 2.2u} {0.9 + 0.3/gain} {tcycle0 + 2.201u} {0.9 - 0.3/gain})
Vsn sn 0 pwl(0 {0.9 + 0.3/gain} {tcycle0 + 1.2u} {0.9 + 0.3/gain} {tcycle0 + 1.201u} {0.9 - 0.3/gain}
+ {tcycle0 + 2.2u} {0.9 - 0.3/gain} {tcycle0 + 2.201u} {0.9 + 0.3/gain})

* Timing for the control block
Vcycle0 cycle0 0 {tcycle0}

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn)
let stop = @vcycle0[dc] + 3.05e-6
tran 0.2n $&stop 0 1n
let vdiff = v(outp) - v(outn)

* Time the 10% and 1% crossings of the remaining error in phase 2 of samples 2 and 3
* The error falls by ln(10) time constants between them, which leaves out the slewing
* at the start of phase 2.
let cycle0 = @vcycle0[dc]
let tau = vector(2)
let done = 0
let index = 0
while index < 2
  let rise = cycle0 + (index + 1) * 1e-6 + 500e-9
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
  let worst = vecmax(tau)
  echo "tau_rise_ns = $&rise_ns"
  echo "tau_fall_ns = $&fall_ns"
  echo "tau_ns = $&worst"
else
  echo "only $&done of 2 settling edges were timed"
end
.endc
.end
