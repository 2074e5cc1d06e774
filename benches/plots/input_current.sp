* Howcap input-pin current in reset and in operation
.param gain=4
.param vin=0
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Differential input vin at 0.9 V
Vsp sp 0 {0.9 + vin / 2}
Vsn sn 0 {0.9 - vin / 2}
Vcycle0 cycle0 0 {tcycle0}

.options reltol=1e-4 method=gear

.control
set num_threads=1
let first = @vcycle0[dc]
let stop = first + 16e-6
save @rsourcep[i] @rsourcen[i]
tran 0.5n $&stop 0 2n
* Take each source resistor's current, positive into the pin
let current_p = @rsourcep[i]
let current_n = @rsourcen[i]

* Average the last microsecond of reset (window -1) and samples 9 to 12 and 13 to 16 (windows 8 and 12)
* The two windows of operation agree only once the stage has settled. Each measure starts from an
* impossible value, because a failed meas keeps the old one.
foreach start -1 8 12
  let from = first + $start * 1e-6
  let to = from + 4e-6
  if $start < 0
    let to = first
  end
  let mean_p = -1e3
  let mean_n = -1e3
  meas tran mean_p avg current_p from=$&from to=$&to
  meas tran mean_n avg current_n from=$&from to=$&to
  if mean_p > -1e2 and mean_n > -1e2
    let ua_p = mean_p * 1e6
    let ua_n = mean_n * 1e6
    echo "window $start: inp_ua=$&ua_p inn_ua=$&ua_n"
  else
    echo "window $start: mean current not read"
  end
end
.endc
.end
