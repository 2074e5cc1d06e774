* Howcap settling plot bench
.param gain=4
.param treset=2.25u
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Full-scale step from -0.15 to +0.15 V inside phase 1 of sample 3
Vsp sp 0 pwl(0 0.825 4.481u 0.825 4.482u 0.975)
Vsn sn 0 pwl(0 0.975 4.481u 0.975 4.482u 0.825)

.control
set num_threads=1
save v(outp) v(outn) v(half) v(sample) v(xdut.phi2)
tran 0.5n 5.3u 0 2n
let vdiff = v(outp) - v(outn)

* Find phase 2 and the strobe of sample 3
let rise = -1
let strobe = -1
meas tran rise when v(xdut.phi2)=v(half) rise=3 td=2.35u
meas tran strobe when v(sample)=v(half) fall=3 td=2.35u
if rise > 0 and strobe > rise
  echo "settle: rise=$&rise strobe=$&strobe"
  wrdata settle_output.txt vdiff
else
  echo "phase 2 or the strobe of sample 3 not found"
end
.endc
.end
