* Howcap offset bench
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half)
tran 0.5n 6.25u 0 2n
let vdiff = v(outp) - v(outn)

* Refer the sixth sample to the input through the nominal gain of 4
let strobe = -1
meas tran strobe when v(sample)=v(half) fall=6
if strobe > 0
  meas tran out find vdiff at=$&strobe
  let offset = out / 4 * 1000
  echo "input_mv = $&offset"
else
  echo "strobe 6 not found"
end
.endc
.end
