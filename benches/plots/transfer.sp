* Howcap transfer plot bench
.param gain=4
.param treset=250n
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* One DC level per sample from sample 3, each set 100 ns into phase 1
* The in-range levels come first, rising from -0.15 to +0.15 V, so that no over-range sample
* comes before one of them. The over-range levels follow, first positive, then negative.
Vlevel level 0 pwl(0 -0.15 3381.57n -0.15 3382.57n -0.125 4381.57n -0.125 4382.57n -0.1
+ 5381.57n -0.1 5382.57n -0.075 6381.57n -0.075 6382.57n -0.05 7381.57n -0.05 7382.57n -0.025
+ 8381.57n -0.025 8382.57n 0 9381.57n 0 9382.57n 0.025 10381.57n 0.025 10382.57n 0.05
+ 11381.57n 0.05 11382.57n 0.075 12381.57n 0.075 12382.57n 0.1 13381.57n 0.1 13382.57n 0.125
+ 14381.57n 0.125 14382.57n 0.15 15381.57n 0.15 15382.57n 0.175 16381.57n 0.175 16382.57n 0.2
+ 17381.57n 0.2 17382.57n 0.225 18381.57n 0.225 18382.57n 0.25 19381.57n 0.25 19382.57n -0.175
+ 20381.57n -0.175 20382.57n -0.2 21381.57n -0.2 21382.57n -0.225 22381.57n -0.225 22382.57n -0.25)
Bsp sp 0 v = 0.9 + 0.5 * v(level)
Bsn sn 0 v = 0.9 - 0.5 * v(level)

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 23.2u 0 2n
let vdiff = v(outp) - v(outn)
let vinput = v(sp) - v(sn)

* Read each sample where the ADC strobe would fall
let index = 3
let bad = 0
while index <= 23
  let at = 1187.82n + (index - 1) * 1u
  let vout = -99
  let vin = -99
  meas tran vout find vdiff at=$&at
  meas tran vin find vinput at=$&at
  if vout < -90 or vin < -90
    let bad = bad + 1
  end
  echo "transfer: sample=$&index input=$&vin output=$&vout"
  let index = index + 1
end
echo "transfer_missing = $&bad"
.endc
.end
