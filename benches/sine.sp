* Howcap sine bench
.param gain=4
.param treset=250n
.include benches/stage.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* 0.3 V peak-to-peak differential at 125 kHz on 0.9 V
Vsp sp 0 sin(0.9 0.075 125k 0 0)
Vsn sn 0 sin(0.9 -0.075 125k 0 0)

* Settled start
* The reset state leaves vcmfb floating in the operating point, so the outputs would start far from
* the input's common mode. Start both outputs at 0.9 V and vcmfb at vcmb instead, which gives the
* sense capacitors their steady charge. vcmb_start is set from an operating point before the transient.
.param vcmb_start=0.9
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.vcmfb)={vcmb_start}

* Trapezoidal integration gave the figures of gear with a quarter of the maximum step at every
* corner of the sine rows, with 27% fewer time points (doc/notes/bench-integration-method.md).
.options method=trap

.control
set num_threads=1

* Read vcmb for the settled start
op
let vcmb_level = v(xdut.xcore.vcmb)
echo "settled start: vcmb=$&vcmb_level"
alterparam vcmb_start = $&vcmb_level
reset

* Run the transient, printing the simulated time every microsecond
* A stop stays met once its time has passed, so each is deleted by its number before the run resumes.
* The stops are set before the saves so that they take the numbers 1 to 10, and no save is deleted.
* ngspice reports the first pause as "Too many iterations without convergence" and then resumes.
let mark = 1
while mark <= 10
  let stop_time = mark * 1e-6
  stop when time > $&stop_time
  let mark = mark + 1
end
save v(outp) v(outn) v(sample) v(half) v(sp) v(sn) v(xdut.phi2)
tran 0.5n 10.25u 0 2n
let mark = 1
while mark <= 10
  echo "progress: $&mark us of 10.25 us simulated"
  delete $&mark
  let mark = mark + 1
  resume
end

let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let vsource_common = (v(sp) + v(sn)) / 2

* Record the output at the ADC strobes of samples 3 to 10, one period of the sine
let index = 3
let bad = 0
while index <= 10
  let strobe = -1
  let vout = -99
  let vcm = -99
  let vincm = -99
  meas tran strobe when v(sample)=v(half) fall=$&index td=300n
  meas tran vout find vdiff at=$&strobe
  meas tran vcm find vcommon at=$&strobe
  meas tran vincm find vsource_common at=$&strobe
  if strobe < 0 or vout < -90 or vcm < -90 or vincm < -90
    let bad = bad + 1
  end
  echo "sample: index=$&index time=$&strobe vout=$&vout vcm=$&vcm vincm=$&vincm"
  let index = index + 1
end

* Time from the last strobe to the end of phase 2, where the CMFB releases the outputs
let phi2_fall = -1
if bad = 0
  meas tran phi2_fall when v(xdut.phi2)=v(half) fall=1 td=$&strobe
end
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
