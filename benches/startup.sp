* Howcap start-up bench
.param gain=4
.param treset=6.25u
.include benches/stage.inc

* Trapezoidal integration gave the strobes of gear with a quarter of the maximum step within 0.02 mV
* at every corner of the start-up rows (doc/notes/bench-integration-method.md).
.options method=trap

* Supplies ramp from 0 in 1 us, every node starts at 0, and reset is held for the minimum reset of 5.25 us beyond the ramp
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* +0.15 V differential at 0.9 V, full scale
Vsp sp 0 0.975
Vsn sn 0 0.825

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn)
tran 0.5n 12.25u 0 2n uic
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let vsource = v(sp) - v(sn)
let vsource_common = (v(sp) + v(sn)) / 2

* Read the six strobes after the release of rst_n
let count = 6
let out = vector(count)
let common = vector(count)
let source_common = vector(count)
let index = 1
let found = 0
let last_bad = 0
while index <= count
  let strobe = -1
  meas tran strobe when v(sample)=v(half) fall=$&index td=6.25u
  if strobe < 0
    echo "strobe $&index not found"
    break
  end
  meas tran vout find vdiff at=$&strobe
  meas tran vcm find vcommon at=$&strobe
  meas tran vin find vsource at=$&strobe
  meas tran vincm find vsource_common at=$&strobe
  let out[index - 1] = vout
  let common[index - 1] = vcm
  let source_common[index - 1] = vincm
  echo "sample: index=$&index time=$&strobe vout=$&vout vcm=$&vcm"

  * Mark a strobe off by more than 1% of 1.2 V or 30 mV of common mode
  if abs(vout - 4 * vin) > 0.012 or abs(vcm - vincm) > 0.03
    let last_bad = index
  end
  let found = index
  let index = index + 1
end

* Count sample periods from power-up to the first strobe of the valid run
* Six strobes decide this up to 10 samples from power-up. A stage that needs longer prints no figure.
if found = count and found >= last_bad + 4
  let first_valid = last_bad + 1
  meas tran valid_time when v(sample)=v(half) fall=$&first_valid td=6.25u
  let samples = ceil(valid_time / 1u)
  echo "samples_to_valid = $&samples"
else
  echo "no run of four valid samples before the end"
end

* Count samples from the release of rst_n to the first output after which every one lies within
* 0.1% of 1.2 V of the sixth and within 30 mV of the input common mode
if found = count
  let last = count - 1
  let valid_from = count + 1
  let index = last
  while index >= 0
    if abs(out[index] - out[last]) <= 1.2e-3 and abs(common[index] - source_common[index]) <= 0.03 and valid_from = index + 2
      let valid_from = index + 1
    end
    let index = index - 1
  end
  echo "reset_to_valid_samples = $&valid_from"
end
.endc
.end
