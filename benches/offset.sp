* Howcap offset and gain bench
.param treset=2.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* +0.125 V differential for samples 1 to 3, zero for 4 to 6, -0.125 V for 7 to 9
* Each step falls inside phase 1, while R sits on vicm.
Vsp sp 0 pwl(0 0.9625 5.48u 0.9625 5.481u 0.9 8.48u 0.9 8.481u 0.8375)
Vsn sn 0 pwl(0 0.8375 5.48u 0.8375 5.481u 0.9 8.48u 0.9 8.481u 0.9625)

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 11.3u 0 2n
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let vsource = v(sp) - v(sn)

* Read every strobe
let cycle0 = 2.28157e-6
let out = vector(9)
let common = vector(9)
let in = vector(9)
let index = 0
while index < 9
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  meas tran value find vdiff at=$&strobe
  meas tran level find vcommon at=$&strobe
  meas tran source find vsource at=$&strobe
  let out[index] = value
  let common[index] = level
  let in[index] = source
  echo "sample: index=$&index vout=$&value vcm=$&level"
  let index = index + 1
end

* Offset from sample 6, gain from samples 3 and 9
let offset = out[5] / 4 * 1000
let gain = (out[2] - out[8]) / (in[2] - in[8])
let gain_error = (gain / 4 - 1) * 100
echo "input_mv = $&offset"
echo "gain_error_pct = $&gain_error"

* Count samples from reset to the first output after which every one lies within 0.1% of 1.2 V of
* sample 3 and within 30 mV of the input common mode
let valid_from = 4
let index = 2
while index >= 0
  if abs(out[index] - out[2]) <= 1.2e-3 and abs(common[index] - 0.9) <= 0.03 and valid_from = index + 2
    let valid_from = index + 1
  end
  let index = index - 1
end
echo "reset_to_valid_samples = $&valid_from"

* Compare the end of every clock cycle from each strobe to the next rise of phi2 with the strobe
let held_worst = 0
let index = 0
while index < 8
  let cycle = 15
  while cycle <= 24
    let at = cycle0 + index * 1e-6 + cycle * 62.5e-9 - 1e-9
    meas tran held find vdiff at=$&at
    if abs(held - out[index]) > held_worst
      let held_worst = abs(held - out[index])
    end
    let cycle = cycle + 1
  end
  let index = index + 1
end
let held_mv = held_worst * 1000
echo "held_output_mv = $&held_mv"
.endc
.end
