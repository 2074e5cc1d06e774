* Howcap sine bench
.param gain=4
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* 0.3 V peak-to-peak differential at 62.5 kHz on 0.9 V
Vsp sp 0 sin(0.9 0.075 62.5k 0 0)
Vsn sn 0 sin(0.9 -0.075 62.5k 0 0)

.control
set num_threads=1
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn) v(xdut.phi2)
tran 0.5n 20.3u 0 2n
let vdiff = v(outp) - v(outn)

* Record the output at each ADC strobe after four samples
let index = 5
let bad = 0
while index <= 20
  let strobe = -1
  let vout = -99
  meas tran strobe when v(sample)=v(half) fall=$&index td=300n
  meas tran vout find vdiff at=$&strobe
  if strobe < 0 or vout < -90
    let bad = bad + 1
  end
  echo "sample: index=$&index time=$&strobe vout=$&vout"
  let index = index + 1
end

* Time from the last strobe to the end of phase 2, where the CMFB releases the outputs
let phi2_fall = -1
meas tran phi2_fall when v(xdut.phi2)=v(half) fall=20 td=300n
if bad = 0 and phi2_fall > strobe
  let lead = (phi2_fall - strobe) * 1e9
  echo "strobe_lead_ns = $&lead"
end

* Write the source for the delay fit
if bad = 0
  wrdata sine_input.txt v(sp)-v(sn)
else
  echo "missing strobes: $&bad"
end
.endc
.end
