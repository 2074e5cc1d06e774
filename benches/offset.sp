* Howcap offset and gain bench
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing and gain for the control block
Vcycle0 cycle0 0 {tcycle0}
Vgain gainvalue 0 {gain}

* +0.5/gain V differential for samples 1 to 4, zero for 5 to 8, -0.5/gain V for 9 to 12
* Each step falls 200 ns into phase 1, while R sits on vicm.
Vsp sp 0 pwl(0 {0.9 + 0.25/gain} {tcycle0 + 4.2u} {0.9 + 0.25/gain} {tcycle0 + 4.201u} 0.9
+ {tcycle0 + 8.2u} 0.9 {tcycle0 + 8.201u} {0.9 - 0.25/gain})
Vsn sn 0 pwl(0 {0.9 - 0.25/gain} {tcycle0 + 4.2u} {0.9 - 0.25/gain} {tcycle0 + 4.201u} 0.9
+ {tcycle0 + 8.2u} 0.9 {tcycle0 + 8.201u} {0.9 + 0.25/gain})

.options reltol=1e-4 method=gear

.control
set num_threads=1
let cycle0 = @vcycle0[dc]
let nominal = @vgain[dc]
let stop = cycle0 + 11.95e-6
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n $&stop 0 2n
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let vsource = v(sp) - v(sn)

* Read every strobe
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let out = vector(12)
let common = vector(12)
let in = vector(12)
let found = 0
let index = 0
while index < 12
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  let value = -1e3
  let level = -1e3
  let source = -1e3
  meas tran value find vdiff at=$&strobe
  meas tran level find vcommon at=$&strobe
  meas tran source find vsource at=$&strobe
  if value < -1e2 or level < -1e2 or source < -1e2
    echo "strobe $&index not read"
    break
  end
  let out[index] = value
  let common[index] = level
  let in[index] = source
  let sample = index + 1
  echo "sample: index=$&sample vout=$&value vcm=$&level"
  let found = sample
  let index = index + 1
end

if found = 12
  * Offset from sample 8, gain from samples 4 and 12, the last of each hold
  let offset = out[7] / nominal * 1000
  let measured = (out[3] - out[11]) / (in[3] - in[11])
  let gain_error = (measured / nominal - 1) * 100
  echo "input_mv = $&offset"
  echo "gain_error_pct = $&gain_error"

  * Count samples from reset to the first output after which every one lies within 0.1% of 1.2 V of
  * sample 4 and within 30 mV of the input common mode
  let valid_from = 5
  let index = 3
  while index >= 0
    if abs(out[index] - out[3]) <= 1.2e-3 and abs(common[index] - 0.9) <= 0.03 and valid_from = index + 2
      let valid_from = index + 1
    end
    let index = index - 1
  end
  echo "reset_to_valid_samples = $&valid_from"

  * Compare the end of every clock cycle from each strobe to the next rise of phi2 with the strobe
  let held_worst = 0
  let read = 0
  let index = 0
  while index < 11
    let cycle = 15
    while cycle <= 24
      let at = cycle0 + index * 1e-6 + cycle * 62.5e-9 - 1e-9
      let held = -1e3
      meas tran held find vdiff at=$&at
      if held > -1e2
        let read = read + 1
        if abs(held - out[index]) > held_worst
          let held_worst = abs(held - out[index])
        end
      end
      let cycle = cycle + 1
    end
    let index = index + 1
  end
  if read = 110
    let held_mv = held_worst * 1000
    echo "held_output_mv = $&held_mv"
  else
    echo "only $&read of 110 held outputs read"
  end
else
  echo "only $&found of 12 strobes read"
end
.endc
.end
