* Howcap gain bench
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* +0.125 V differential for samples 1 to 4, -0.125 V for 5 to 8, switched inside phase 1 of sample 5
Vsp sp 0 pwl(0 0.9625 4.481u 0.9625 4.482u 0.8375)
Vsn sn 0 pwl(0 0.8375 4.481u 0.8375 4.482u 0.9625)

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn)
tran 0.5n 8.25u 0 2n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)

* Read the last sample of each input
let strobe_high = -1
let strobe_low = -1
meas tran strobe_high when v(sample)=v(half) fall=4 td=300n
meas tran strobe_low when v(sample)=v(half) fall=8 td=300n
if strobe_high > 0 and strobe_low > strobe_high
  meas tran out_high find vdiff at=$&strobe_high
  meas tran out_low find vdiff at=$&strobe_low
  meas tran in_high find vsource at=$&strobe_high
  meas tran in_low find vsource at=$&strobe_low
  let gain = (out_high - out_low) / (in_high - in_low)
  let error = abs(gain / 4 - 1) * 100
  echo "gain_measured = $&gain"
  echo "error_pct = $&error"
else
  echo "strobes 4 and 8 not found"
end
.endc
.end
