* Howcap start-up bench
.param treset=1.75u
.include benches/stage.inc

* Supplies ramp from 0 in 1 us, and every node starts at 0
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* +0.125 V differential at 0.9 V
Vsp sp 0 0.9625
Vsn sn 0 0.8375

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn)
tran 0.5n 26u 0 2n uic
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let vsource = v(sp) - v(sn)
let vsource_common = (v(sp) + v(sn)) / 2

* Mark every one of the 24 strobes whose output is off by more than 1% of 1.2 V or 30 mV of common mode
let index = 1
let found = 0
let last_bad = 0
while index <= 24
  let strobe = -1
  meas tran strobe when v(sample)=v(half) fall=$&index td=1.8u
  if strobe < 0
    echo "strobe $&index not found"
    break
  end
  meas tran vout find vdiff at=$&strobe
  meas tran vcm find vcommon at=$&strobe
  meas tran vin find vsource at=$&strobe
  meas tran vincm find vsource_common at=$&strobe
  let error = abs(vout - 4 * vin)
  let shift = abs(vcm - vincm)
  echo "sample: index=$&index time=$&strobe vout=$&vout vcm=$&vcm"
  if error > 0.012 or shift > 0.03
    let last_bad = index
  end
  let found = index
  let index = index + 1
end

* Count sample periods from power-up to the first strobe of the valid run
if found = 24 and found >= last_bad + 4
  let first_valid = last_bad + 1
  meas tran valid_time when v(sample)=v(half) fall=$&first_valid td=1.8u
  let samples = ceil(valid_time / 1u)
  echo "samples_to_valid = $&samples"
else
  echo "no run of four valid samples before the end"
end
.endc
.end
