* Howcap supply rejection bench
.param gain=4
.param treset=250n
.include benches/core.inc

* 20 mV amplitude at 100 kHz on the analog supply
Vavdd avdd 0 sin({vdd} 20m 100k 0 0)
Vdvdd dvdd 0 {dvdd}

* Zero differential input at 0.9 V
Vsp sp 0 0.9
Vsn sn 0 0.9

* Settled start
* vcmfb floats in the reset state's operating point. Start both outputs at 0.9 V and vcmfb at vcmb,
* which gives the sense capacitors their steady charge, and set vcmb_start from an operating point.
.param vcmb_start=0.9
.ic v(outp)=0.9 v(outn)=0.9 v(vcmfb)={vcmb_start}

* A transient at default tolerances cannot resolve 60 dB, so tighten them.
* Trapezoidal integration gave the rejection of gear with a quarter of the maximum step within 0.05 dB
* in seeds 1 to 15, the worst seed among them (doc/notes/bench-integration-method.md).
.options reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap

.control
set num_threads=1

* Read vcmb for the settled start
op
let vcmb_level = v(xdut.vcmb)
echo "settled start: vcmb=$&vcmb_level"
alterparam vcmb_start = $&vcmb_level
reset

save v(outp) v(outn) v(avdd)
tran 0.5n 12.25u 0 2n
let vdiff = v(outp) - v(outn)
let vsupply = v(avdd)

* Record samples 3 to 12 at their strobes, one ripple period
* Each measure starts from an impossible value, because a failed meas keeps the old one, and a
* strobe that is not read leaves its record out, so that the DFT script fails.
let index = 3
while index <= 12
  let strobe = 1.1884e-6 + (index - 1) * 1e-6
  let vout = -1e3
  let supply = -1e3
  meas tran vout find vdiff at=$&strobe
  meas tran supply find vsupply at=$&strobe
  if vout > -1e2 and supply > -1e2
    echo "sample: index=$&index time=$&strobe vout=$&vout avdd=$&supply"
  else
    echo "strobe $&index not read"
  end
  let index = index + 1
end
.endc
.end
