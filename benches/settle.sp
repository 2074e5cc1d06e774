* Howcap settle bench
.param treset=2.25u
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* -0.15 V differential for samples 1 and 2, then +0.15 V, switched inside phase 1 of sample 3
Vsp sp 0 pwl(0 0.825 4.481u 0.825 4.482u 0.975)
Vsn sn 0 pwl(0 0.975 4.481u 0.975 4.482u 0.825)

.control
set num_threads=1
save v(outp) v(outn) v(half) v(sample) v(xdut.phi2)
tran 0.5n 9.25u 0 2n
let vdiff = v(outp) - v(outn)

* Compare 400 ns into phase 2 of sample 3 with the same instant of sample 7
let rise_step = -1
let rise_held = -1
let fall_step = -1
meas tran rise_step when v(xdut.phi2)=v(half) rise=3 td=2.35u
meas tran rise_held when v(xdut.phi2)=v(half) rise=7 td=2.35u
meas tran fall_step when v(xdut.phi2)=v(half) fall=3 td=2.35u
if rise_step > 0 and rise_held > rise_step and fall_step > rise_step
  let at_step = rise_step + 400n
  let at_held = rise_held + 400n
  let at_end = fall_step - 1n
  meas tran out_step find vdiff at=$&at_step
  meas tran out_held find vdiff at=$&at_held
  meas tran out_end find vdiff at=$&at_end
  let error = abs(out_step - out_held) / 1.2 * 100
  let dynamic = abs(out_step - out_end) / 1.2 * 100
  echo "step_v = $&out_held"
  echo "error_pct = $&error"
  echo "dynamic_pct = $&dynamic"
else
  echo "phase 2 edges of samples 3 and 7 not found"
end

* Compare the end of every clock cycle from each strobe to the next rise of phi2 with the strobe
* Each cycle is read 2 ns before its closing clock edge, counted from the strobe, which falls
* 31.25 ns before the end of cycle 14.
let held_worst = -1
let index = 1
while index <= 6
  let strobe = -1
  meas tran strobe when v(sample)=v(half) fall=$&index td=2.35u
  if strobe < 0
    echo "strobe $&index not found"
    let held_worst = -1
    break
  end
  meas tran strobed find vdiff at=$&strobe
  let cycle = 0
  while cycle <= 9
    let at = strobe + 29.25n + cycle * 62.5n
    meas tran held find vdiff at=$&at
    if abs(held - strobed) > held_worst
      let held_worst = abs(held - strobed)
    end
    let cycle = cycle + 1
  end
  let index = index + 1
end
if held_worst >= 0
  let held_mv = held_worst * 1000
  echo "held_output_mv = $&held_mv"
end
.endc
.end
