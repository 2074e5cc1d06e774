* Howcap supply current bench
.param gain=4
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

* Settled start
* vcmfb floats in the reset state's operating point. Start both outputs at 0.9 V and vcmfb at vcmb,
* which gives the sense capacitors their steady charge, and set vcmb_start from an operating point.
.param vcmb_start=0.9
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.vcmfb)={vcmb_start}

* Keep gear, because trapezoidal integration moved the dvdd current 1.7% off a converged run.
.options method=gear

.control
set num_threads=1

* Read vcmb for the settled start
op
let vcmb_level = v(xdut.xcore.vcmb)
echo "settled start: vcmb=$&vcmb_level"
alterparam vcmb_start = $&vcmb_level
reset

save v(sample) v(half) i(vavdd) i(vdvdd)
tran 0.5n 5.25u 0 2n

* Average over four samples, from strobe 1 to strobe 5
let start = -1
let stop = -1
meas tran start when v(sample)=v(half) fall=1 td=300n
meas tran stop when v(sample)=v(half) fall=5 td=300n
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
  echo "strobes 1 and 5 not found"
end
.endc
.end
