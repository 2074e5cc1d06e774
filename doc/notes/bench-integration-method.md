# Integration method of the sine, start-up, psrr and current benches

Gear integration with a 2 ns maximum step is the default of every bench. A bench may use trapezoidal integration only where its figures match a converged run, which is gear with the maximum step quartered to 0.5 ns, at every corner that the bench's rows use, and for supply rejection at the worst of the 20 seeds. Where one figure at one corner falls outside its tolerance, the bench keeps gear.

## Tolerances

The tolerances were set before any comparison was run. Each is tight against both the row's limit and the printed precision of its figure.

| Figure | Limit | Printed to | Tolerance, trapezoidal against converged |
|---|---|---|---|
| sine.error_pct_fs | 1% | 0.0001% | 0.0005% of 1.2 V (6 uV) |
| sine.delay_ns | 50 ns | 0.01 ns | 0.2 ns, two steps of the delay fit |
| sine.strobe_lead_ns | at least 20 ns | 0.01 ns | 0.05 ns |
| startup.samples_to_valid | 20 samples | 1 sample | equal |
| startup.reset_to_valid_samples | 2 samples | 1 sample | equal |
| start-up strobe values | 0.1% of 1.2 V and 30 mV | 1 uV | 0.12 mV differential and 3 mV common mode at each of the six strobes, a tenth of the bands that decide validity |
| psrr.rejection_db, worst seed | at least 60 dB | 0.01 dB | 0.1 dB |
| psrr.floor_db, worst seed | 10 dB below the ripple bin | 0.01 dB | 1 dB |
| current.avdd_ma | 1 mA | 0.00001 mA | 0.0005 mA |
| current.dvdd_ma | none | 0.00001 mA | 1% |
