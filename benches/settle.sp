* Howcap settle bench
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing for the control block
Vcycle0 cycle0 0 {tcycle0}

* -0.6/gain V differential for samples 1 and 2, then +0.6/gain V, switched 200 ns into phase 1 of
* sample 3, so that phase 2 of sample 3 steps the output by 1.2 V
Vsp sp 0 pwl(0 {0.9 - 0.3/gain} {tcycle0 + 2.2u} {0.9 - 0.3/gain} {tcycle0 + 2.201u} {0.9 + 0.3/gain})
Vsn sn 0 pwl(0 {0.9 + 0.3/gain} {tcycle0 + 2.2u} {0.9 + 0.3/gain} {tcycle0 + 2.201u} {0.9 - 0.3/gain})

.options reltol=1e-4 method=gear

.control
set num_threads=1
let cycle0 = @vcycle0[dc]
let stop = cycle0 + 6.95e-6
save v(outp) v(outn)
tran 0.5n $&stop 0 2n
let vdiff = v(outp) - v(outn)

* Compare 400 ns into phase 2 of sample 3 with the same instant of sample 7
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let at_step = cycle0 + 2.5e-6 + 400e-9
let at_held = cycle0 + 6.5e-6 + 400e-9
let at_end = cycle0 + 2.5e-6 + 437.5e-9 - 1e-9
let out_step = -1e3
let out_held = -1e3
let out_end = -1e3
meas tran out_step find vdiff at=$&at_step
meas tran out_held find vdiff at=$&at_held
meas tran out_end find vdiff at=$&at_end
if out_step > -1e2 and out_held > -1e2 and out_end > -1e2
  let error = abs(out_step - out_held) / 1.2 * 100
  let dynamic = abs(out_step - out_end) / 1.2 * 100
  echo "step_v = $&out_held"
  echo "error_pct = $&error"
  echo "dynamic_pct = $&dynamic"
else
  echo "phase 2 of samples 3 and 7 not read"
end

* Compare the end of every clock cycle from each strobe to the next rise of phi2 with the strobe
let held_worst = 0
let read = 0
let index = 0
while index < 6
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  let strobed = -1e3
  meas tran strobed find vdiff at=$&strobe
  let cycle = 15
  while cycle <= 24
    let at = cycle0 + index * 1e-6 + cycle * 62.5e-9 - 1e-9
    let held = -1e3
    meas tran held find vdiff at=$&at
    if strobed > -1e2 and held > -1e2
      let read = read + 1
      if abs(held - strobed) > held_worst
        let held_worst = abs(held - strobed)
      end
    end
    let cycle = cycle + 1
  end
  let index = index + 1
end
if read = 60
  let held_mv = held_worst * 1000
  echo "held_output_mv = $&held_mv"
else
  echo "only $&read of 60 held outputs read"
end
.endc
.end
