* Howcap input current in reset
.param gain=4
.param treset=2.25u
.param vdm=0
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

Vsp sp 0 {0.9 + vdm / 2}
Vsn sn 0 {0.9 - vdm / 2}

.control
set num_threads=1
save v(sp) v(sn) v(inp) v(inn)
tran 0.5n 2.2u 0 2n
let drop_p = v(inp) - v(sp)
let drop_n = v(inn) - v(sn)

* Read the current out of each input pin through its 5 kOhm source at the end of reset
meas tran end_p find drop_p at=2.2u
meas tran end_n find drop_n at=2.2u
let current_p = end_p / 5k * 1e6
let current_n = end_n / 5k * 1e6
echo "reset_current_p_ua = $&current_p"
echo "reset_current_n_ua = $&current_n"

* Find the largest current in uA from 200, 500, 1000 and 1500 ns to the end of reset
let size_p = abs(drop_p)
let size_n = abs(drop_n)
foreach start 200 500 1000 1500
  let from_time = $start * 1e-9
  meas tran peak_p max size_p from=$&from_time to=2.2u
  meas tran peak_n max size_n from=$&from_time to=2.2u
  let peak = max(peak_p, peak_n) / 5k * 1e6
  echo "reset_peak_$start = $&peak"
end
.endc
.end
