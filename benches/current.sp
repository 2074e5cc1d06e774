* Howcap supply current bench
.param gain=4
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

.control
set num_threads=1
save v(sample) v(half) i(vavdd) i(vdvdd)
tran 0.5n 6.25u 0 2n

* Average over four samples, from strobe 2 to strobe 6
let start = -1
let stop = -1
meas tran start when v(sample)=v(half) fall=2 td=300n
meas tran stop when v(sample)=v(half) fall=6 td=300n
if start > 0 and stop > start
  let analog = 1e3
  let digital = 1e3
  meas tran analog avg i(vavdd) from=$&start to=$&stop
  meas tran digital avg i(vdvdd) from=$&start to=$&stop
  if analog < 1e2 and digital < 1e2
    let analog_ma = -analog * 1000
    let digital_ma = -digital * 1000
    echo "avdd_ma = $&analog_ma"
    echo "dvdd_ma = $&digital_ma"
  else
    echo "supply currents not averaged"
  end
else
  echo "strobes 2 and 6 not found"
end
.endc
.end
