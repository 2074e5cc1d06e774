* Howcap gain bench
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing and gain for the control block
Vcycle0 cycle0 0 {tcycle0}
Vgain gainvalue 0 {gain}

* +0.5/gain V differential for samples 1 to 4, -0.5/gain V for 5 to 8, +1.2/gain V over range for
* sample 9, then -0.5/gain V again for 10 and 11
* Each step falls 200 ns into phase 1, while R sits on vicm.
Vsp sp 0 pwl(0 {0.9 + 0.25/gain}
+ {tcycle0 + 4.2u} {0.9 + 0.25/gain} {tcycle0 + 4.201u} {0.9 - 0.25/gain}
+ {tcycle0 + 8.2u} {0.9 - 0.25/gain} {tcycle0 + 8.201u} {0.9 + 0.6/gain}
+ {tcycle0 + 9.2u} {0.9 + 0.6/gain} {tcycle0 + 9.201u} {0.9 - 0.25/gain})
Vsn sn 0 pwl(0 {0.9 - 0.25/gain}
+ {tcycle0 + 4.2u} {0.9 - 0.25/gain} {tcycle0 + 4.201u} {0.9 + 0.25/gain}
+ {tcycle0 + 8.2u} {0.9 + 0.25/gain} {tcycle0 + 8.201u} {0.9 - 0.6/gain}
+ {tcycle0 + 9.2u} {0.9 - 0.6/gain} {tcycle0 + 9.201u} {0.9 + 0.25/gain})

.options reltol=1e-4 method=gear

.control
set num_threads=1
let cycle0 = @vcycle0[dc]
let nominal = @vgain[dc]
let stop = cycle0 + 10.95e-6
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n $&stop 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read every strobe
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let out = vector(11)
let in = vector(11)
let found = 0
let index = 0
while index < 11
  let strobe = cycle0 + 906.25e-9 + index * 1e-6
  let value = -1e3
  let source = -1e3
  meas tran value find vdiff at=$&strobe
  meas tran source find vsource at=$&strobe
  if value < -1e2 or source < -1e2
    echo "strobe $&index not read"
    break
  end
  let out[index] = value
  let in[index] = source
  let sample = index + 1
  echo "sample: index=$&sample time=$&strobe vout=$&value vin=$&source"
  let found = sample
  let index = index + 1
end

* Gain from samples 4 and 8, the last of each hold, and recovery from the over-range sample 9
* against sample 8
if found = 11
  let measured = (out[3] - out[7]) / (in[3] - in[7])
  let error = abs(measured / nominal - 1) * 100
  let recovery_1 = (out[9] - out[7]) * 1000
  let recovery_2 = (out[10] - out[7]) * 1000
  echo "gain_measured = $&measured"
  echo "error_pct = $&error"
  echo "overrange_next_mv = $&recovery_1"
  echo "overrange_second_mv = $&recovery_2"
else
  echo "only $&found of 11 strobes read"
end
.endc
.end
