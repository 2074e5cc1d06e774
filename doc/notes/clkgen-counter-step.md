# Counter skip from coarse steps at ff, 1.62 V, 125 C

## What failed

At ff devices with low resistors and capacitors, 1.62 V and 125 C, the settle bench printed no figure because `out_held` found no point. The counter of the clock generator went from 3 to 1 on the rising edge at 4.531 us, so the fifth sample lasted 19 cycles and the later phase-2 edges came late. The stage benches then ran with trtol 20 and a 2 ns maximum step. The same deck with a 0.5 ns maximum step counted correctly.

## Cause

The skip is an integration error of the simulator, and the flip-flops do not race. In the failing run, one step of 246 ps ended at 4531.70 ns, while the input clock was at 0.72 V and the buffered clock was still at 0 V. In that step the slave nodes of the bit-0 and bit-1 flip-flops, which were holding 1.62 V, fell to 0.20 V, and both outputs fell to 0.25 V. No clock had reached these flip-flops, so no timing arc was involved. The false bits then pulled down the D input of bit 2, and the real clock edge stored 1 in place of 4.

When the steps are small enough, the hold margin at this crossing is wide. Every flip-flop is clocked from the one `clkbuf_4` net, which has no wire in the netlist, so there is no skew between them. The 0.5 ns run over 147 edges gave these times, taken from the buffered clock at half supply:

| Quantity | Value |
|---|---|
| Buffered clock rise, 10 to 90% | 147 to 175 ps |
| Internal clock of each flip-flop at half supply | 37 to 75 ps later |
| Earliest count output change (clock to Q) | 190 ps later |
| Earliest D input change | 236 ps later |
| Hold constraint of `dfxtp_1` in the kit's ff, 100 C, 1.65 V liberty | at most 0.10 ns over its table, -0.03 to -0.05 ns at these slews |

The hold slack is therefore more than 0.13 ns.

The clock generator alone shows the same dependence on trtol. The test deck holds the committed gate netlist, the kit's cell netlists and models at ff, 1.62 V and 125 C, the stage fixture's clock and reset, and 100 fF on each output. It reads the count after each of 124 rising edges.

| trtol | Maximum step | Time points | Miscounts |
|---|---|---|---|
| 7 | 2 ns | 14485 | 0 |
| 10 | 2 ns | 13138 | 0 |
| 15 | 2 ns | 11604 | 0 |
| 20 | 2 ns | 10473 | 0 |
| 30 | 2 ns | 9010 | 1 |
| 40 | 2 ns | 8206 | 12 |
| 50 | 2 ns | 8197 | 87 |
| 100 | 2 ns | 7486 | 95 |
| 20 | 0.5, 1, 4 and 8 ns | 21352 to 8332 | 0 |
| 7 and 10 | 4 and 8 ns | 13018 to 10829 | 0 |

trtol 7, 10 and 20 also counted correctly at ff, 1.98 V, 125 C. At trtol 30 and 40, each skip began in one of two ways. Either a count bit moved before its own flip-flop's clock reached half supply, or a flip-flop stored the opposite of a D input that had held still until its clock was up. A real circuit cannot do either. At trtol 50, 8 of the 87 skips could not be sorted, because the clock, Q and D all moved within one step. Alone, the counter begins to skip at trtol 30. In the stage it skipped once at 20, because the analog nodes change where the steps fall on each clock edge.

The skip that led to the clock buffer (the note "Counter race on the slow clock edge") looks like the same error. The committed netlist was rewired with every flip-flop on the 1 ns input clock and run at ff, 1.98 V, 125 C. It held 9 for two cycles at 2.906 us, as that note reports, and skipped 3 times in 124 edges at trtol 20 with a 2 ns step. Every skip began with the clock at rest. The same netlist gave no miscount at trtol 7 with a 2 ns step, or at trtol 20 with a 0.5 ns step.

## Fix

The stage fixture `benches/stage.inc` now sets trtol back to the default of 7. With that setting, the settle bench copy with probes counted every one of 147 edges at the crossing on the committed netlist, and trtol 10 did the same. trtol 7 is used because trtol 10 is only a factor of 2 below the value that failed, and the sine and start-up benches cross far more clock edges.

Quartering the maximum step from 2 ns to 0.5 ns leaves the figures unchanged to within the simulator's tolerance. Each pair was run at the same time on the same netlists (schematic of the stage, with the OTA and CMFB from their extracted layouts).

| Bench and corner | Figure | 2 ns | 0.5 ns |
|---|---|---|---|
| settle, ff, low R and C, 1.62 V, 125 C | `error_pct` | 0.0087583 | 0.0087667 |
| | `dynamic_pct` | 5.83e-05 | 8.33e-06 |
| | `held_output_mv` | 1.8298 | 1.8306 |
| | `step_v` | 0.60008 | 0.60008 |
| | run time | 230 s | 309 s |
| sine, tt | `error_pct_fs` | 0.0058 | 0.0056 |
| | `delay_ns` | 26.1 | 26.2 |
| | `strobe_lead_ns` | 31.14 | 31.14 |
| | run time | 546 s | 682 s |

The sixteen strobed outputs of the sine bench agree within 7 uV, against a reltol of 1e-4 (about 60 uV at the output). The fitted delay moves by one step of its 0.1 ns search grid. The run times were measured while other simulations shared the machine.

trtol 7 costs steps. At the crossing the settle bench took 16654 time points and 261 s, against 12036 and 204 s with trtol 20, both run at the same time. That trtol 20 run happened not to skip, because the stage had changed since the failure and its steps fell elsewhere on the clock edges. One clean run therefore does not clear a setting. If you raise trtol again to save time, rerun the clock generator alone at ff, 1.62 V, 125 C and count its states first.

## Run

`signoff sim signoff/crossings/crossings.toml settle --corner ff_lowrc --at vdd=1.62 --at dvdd=1.62 --at temp=125` first showed the skip. Copies of that run's deck saved the counter flip-flops' nodes at trtol 20, 10 and 7 with a 2 ns maximum step, and at trtol 20 with 0.5 ns. The clock generator ran alone in ngspice at the settings in the table above. The step check used `signoff sim` on the settle bench at that crossing and on the sine bench at `tt`, and then on copies of both decks with the maximum step at 0.5 ns.
