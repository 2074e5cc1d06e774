* Howcap analog core supply current bench
.param gain=4
.param treset=5.25u
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Timing for the control block
Vcycle0 cycle0 0 {tcycle0}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

.control
set num_threads=1
let cycle0 = @vcycle0[dc]
let stop = cycle0 + 6e-6
save i(vavdd) i(vdvdd)
tran 0.5n $&stop 0 2n

* Average over four samples, from the strobe of sample 2 to that of sample 6
let start = cycle0 + 1.90625e-6
let finish = cycle0 + 5.90625e-6
let analog = 1e3
let digital = 1e3
meas tran analog avg i(vavdd) from=$&start to=$&finish
meas tran digital avg i(vdvdd) from=$&start to=$&finish
if analog < 1e2 and digital < 1e2
  let analog_ma = -analog * 1000
  let digital_ma = -digital * 1000
  echo "avdd_ma = $&analog_ma"
  echo "dvdd_ma = $&digital_ma"
else
  echo "supply currents not averaged"
end
.endc
.end
