* Howcap gain bench
.param treset=2.25u
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* +0.125 V differential for samples 1 and 2, -0.125 V for 3 and 4, +0.3 V over range for sample 5,
* then -0.125 V again for 6 and 7, each switched inside phase 1
Vsp sp 0 pwl(0 0.9625 4.48u 0.9625 4.481u 0.8375 6.48u 0.8375 6.481u 1.05 7.48u 1.05 7.481u 0.8375)
Vsn sn 0 pwl(0 0.8375 4.48u 0.8375 4.481u 0.9625 6.48u 0.9625 6.481u 0.75 7.48u 0.75 7.481u 0.9625)

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn)
tran 0.5n 9.3u 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
let out = vector(7)
let in = vector(7)
let found = 0
let index = 1
while index <= 7
  let strobe = -1
  meas tran strobe when v(sample)=v(half) fall=$&index td=2.35u
  if strobe < 0
    echo "strobe $&index not found"
    break
  end
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  let out[index - 1] = value
  let in[index - 1] = source
  echo "sample: index=$&index time=$&strobe vout=$&value vin=$&source"
  let found = index
  let index = index + 1
end

* Gain from samples 2 and 4, and the recovery after the over-range sample against sample 4
if found = 7
  let gain = (out[1] - out[3]) / (in[1] - in[3])
  let error = abs(gain / 4 - 1) * 100
  let recovery_1 = (out[5] - out[3]) * 1000
  let recovery_2 = (out[6] - out[3]) * 1000
  echo "gain_measured = $&gain"
  echo "error_pct = $&error"
  echo "overrange_next_mv = $&recovery_1"
  echo "overrange_second_mv = $&recovery_2"
else
  echo "only $&found of 7 strobes found"
end
.endc
.end
