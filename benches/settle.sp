* Howcap settle bench
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* -0.15 V differential for samples 1 to 4, then +0.15 V, switched inside phase 1 of sample 5
Vsp sp 0 pwl(0 0.825 4.481u 0.825 4.482u 0.975)
Vsn sn 0 pwl(0 0.975 4.481u 0.975 4.482u 0.825)

.control
set num_threads=1
save v(outp) v(outn) v(half) v(xdut.phi2)
tran 0.5n 9.25u 0 2n
let vdiff = v(outp) - v(outn)

* Compare 400 ns into phase 2 of sample 5 with the same instant of sample 9
let rise_step = -1
let rise_held = -1
let fall_step = -1
meas tran rise_step when v(xdut.phi2)=v(half) rise=5 td=300n
meas tran rise_held when v(xdut.phi2)=v(half) rise=9 td=300n
meas tran fall_step when v(xdut.phi2)=v(half) fall=5 td=300n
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
  echo "phase 2 edges of samples 5 and 9 not found"
end
.endc
.end
