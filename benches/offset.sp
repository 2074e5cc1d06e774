* Howcap offset bench
.include benches/core.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 6.25u 0 2n
let vdiff = v(outp) - v(outn)

* Refer the sixth sample to the input through the nominal gain of 4
meas tran out find vdiff at=6.1884u
let offset = out / 4 * 1000
echo "input_mv = $&offset"
.endc
.end
