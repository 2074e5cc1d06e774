Design review
=============

The plan of Howcap was reviewed before design work by reading and hand
calculation, and again later by reading the plan against the specification.
Each fault that held is listed with its failing case, its severity, the fix in
the design and the test or run that covers it. Severity "blocks" means that a
row of the specification fails as planned.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capacitive reset keeps a memory error after an output step
     - A 1.2 V output step at any corner leaves the first sample off by
       step/(A beta2). At 60 dB of OTA gain and beta2 of 0.18 that is 6.7 mV,
       or 0.56%, against the 0.1% settling limit.
     - blocks
     - The OTA needs at least 80 dB of DC gain at every corner. The settle
       bench compares the output with the same instant four samples later and
       prints the dynamic part beside it.
     - Row ``settling`` (settle bench), row ``ota_dc_gain`` (ota bench), every
       corner
   * - 2
     - The sine bench counts the phase-2 tracking lag as error
     - A full-scale 62.5 kHz sine with 35 ns of loop lag and 10 ns of source
       pole is off by 10.6 mV, about 1% of 1.2 V.
     - blocks
     - The error is taken against four times the input delayed by one fitted
       constant delay of at most 100 ns, printed as ``delay_ns``.
     - Sine bench and its fit script, with its tests
   * - 3
     - X has no common-mode restoring path if R and Q are only shorted to
       their twins
     - After power-up the common mode of X recovers only through about 25 fF of
       parasitics, 24 to 50 samples with the input pair cut off.
     - blocks
     - R and Q go to vicm in phase 1, which restores X by 5/6 a sample. In
       reset, phi1, phi1a and phi2a are high, so every plate starts on vicm.
     - Row ``startup`` (startup bench), every corner
   * - 4
     - The AC and noise benches have no operating point at X or vcmfb
     - X and vcmfb touch only capacitors and open switches, so ``.op`` sets
       them through gmin and the outputs rail.
     - blocks
     - DC-only paths set X and vcmfb. Each bench also runs a short transient and
       gives no figure when its operating point lies more than 20 mV from the
       transient's.
     - Loop and noise benches
   * - 5
     - The phase-1 loop is faster than the phase-2 loop and was not checked
     - With C4 of two units, beta1 is 0.27 against beta2 of 0.18, so a design
       at 60 degrees in phase 2 has about 44 degrees in phase 1, less without
       the ADC capacitor.
     - costs margin
     - C4 is one unit (beta1 about 0.16). Both loop benches print the phase-1
       margin with and without the ADC capacitor.
     - Rows ``phase_margin_phi1_dm``, ``phase_margin_phi1_cm`` and their
       ``_no_adc`` twins, every corner
   * - 6
     - The noise budget left out the kT/C of the R and Q switches
     - At phi1a the noise on R (74 uV) and Q (37 uV) is frozen into the charge
       of X, and X reaches the output through 1/beta2, not 5. The sum was
       154 uV against 150 uV.
     - blocks
     - The budget is 74 and 37 uV fixed and 70 uV each for X held from
       phase 1 and for phase 2. The noise bench weights V(xp,xn), V(rp,rn) and
       V(qp,qn) by their charge on X and states its band.
     - Row ``noise`` (noise bench and its integration script, with its tests)
   * - 7
     - Default transient tolerances cannot resolve 60 dB of rejection
     - At reltol 1e-3 each point may be off by about 0.9 mV, while 60 dB is
       20 uV at the output.
     - blocks
     - The psrr bench runs at reltol 1e-6 and vntol 1e-9, reads its floor from
       spare DFT bins of the same run and gives no figure unless the floor lies
       10 dB below the ripple bin.
     - Row ``psrr`` (psrr bench and its DFT script, with its tests)
   * - 8
     - The run-time budget did not add up
     - Twenty seeds of psrr and offset with tight tolerances exceed 120 minutes
       on two cores.
     - costs CI time
     - The psrr bench reads one ripple period after four samples. The 20-seed
       rows run at the typical corner only.
     - Time per bench in the CI log
   * - 9
     - Standard-threshold transmission gates do not conduct near 0.9 V
     - At 1.62 V and -40 C a 0.9 V source needs 0.88 V of gate drive on
       nfet_01v8 against 0.72 V available, and the PMOS fares worse.
     - blocks
     - Every signal gate is lvt (L of at least 0.35 um), sized for at most
       3 kOhm over 0.6 to 1.2 V at every corner.
     - Row ``switch_on_resistance`` (switches bench), every corner
   * - 10
     - Headroom was budgeted at the wrong hot corner
     - At 1.62 V and 125 C saturation voltages are about 1.3 times those at
       -40 C, and each output clips at 1.17 V.
     - blocks
     - The fourth corner ss_hot (ss, 1.62 V, 125 C, passives high) is locked,
       and the stacks are budgeted there with 50 mV to spare.
     - Every row that holds at every corner, at ss_hot
   * - 11
     - X's common mode steps between phases, and vicm moves with process
     - vicm is about 0.5 V at ff_hot and 0.8 V at ss_cold, and X sits about
       0.35 V higher in phase 2, so the offset is stored at one input common
       mode and used at another.
     - costs margin
     - The offset budget carries the common-mode dependent part, which the
       20-seed offset run measures.
     - Row ``offset`` (offset bench, 20 seeds)
   * - 12
     - The ADC had no strobe, and its sampling edge raced the opening of the
       loop
     - The stage exported no phase, so an ADC counting from the release of
       rst_n could be one cycle late. Sampling at the fall of phi2 races the Q
       switch, after which the OTA has no feedback. The case estimated a drift
       of 10 mV by the end of cycle 15. The sine bench measured 0.47 to 0.82 V
       there on the schematic at the four corners, because the OTA slews open
       loop.
     - blocks
     - The clock generator exports ``sample``, which falls on the falling clock
       edge in cycle 14, 406.25 ns after phi2 rises and 31.25 ns before it
       falls. Cycle 0 begins at the first rising clock edge that samples rst_n
       high. The ADC samples on the fall of ``sample``, and every stage bench
       reads the output there.
     - Row ``sample_strobe_lead`` (sine bench, 31.2 to 31.3 ns at the four
       corners), every corner

The review also worked through recovery from an over-range input, leakage on X
and P after a long reset at 125 C, the injection of the advanced-phase switches
and the 62.5 ns gaps between phases, and found no fault there.

Review of the first cut
-----------------------

The first cut, met on the schematic at every locked corner, was then read as
netlists and waveforms and its shortest benches were run at crossings outside
the locked corners. The clocking change of finding 13 was reviewed once more,
before it was built, as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The OTA had no feedback in the gap after phi2
     - Sine bench at tt: the differential output moved from +570 mV at the
       strobe to -287 mV by the end of cycle 15, because the R and Q switches
       opened together and left 22 mV on X. The OTA slewed about 0.85 V twice
       a sample.
     - costs margin
     - R and Q follow the new phase phi2h (cycles 8 to 15). Their vicm switches
       take p1 from a nor2 of phi1 and p2h, so they close only after p2h
       falls. phi2 drives only the CMFB.
     - Row ``held_output`` (settle bench, every corner) and
       ``held_output_mismatch`` (offset bench, 20 seeds)
   * - 14
     - The output common mode was undefined during reset
     - After reset the output common mode started at 1.19 V at tt and took
       several samples to converge, and the gain bench's first reading fell
       in that window.
     - blocks
     - phi2 is high in reset with phi1, so the CMFB ties vcmfb to vcmb and each
       output to its input pin through its own switches. The core fixture's
       ideal start switch on vcmfb is removed.
     - Rows ``reset_to_valid`` (start-up bench, every corner) and
       ``reset_to_valid_mismatch`` (offset bench, 20 seeds)
   * - 15
     - Both loop benches could stop at their first step
     - At ss, ff and sf crossings at 1.62 V and 125 C, loop_dm and loop_cm
       stopped at about 1e-14 s with "Timestep too small".
     - check can't run
     - The 1 MH chokes of the DC paths are switched out and reduced to 1 uH
       during the transient, which starts from the reset state. The
       common-mode DC path carries the CMFB's charge offset from the
       transient.
     - Loop benches at every crossing (crossing table)
   * - 16
     - Gain error over mismatch was not measured
     - The MIM model carries mismatch and C1 is four units against one.
     - unmeasured
     - The offset bench reads zero, +0.125 and -0.125 V inputs.
     - Row ``gain_error_mismatch`` (offset bench, 20 seeds)
   * - 17
     - Reset left each output undefined, so the first sample kept the offset
     - With X on vicm the OTA ran open loop in reset, so the first phase 1
       stored X without the offset.
     - costs margin
     - As for finding 14, the CMFB ties each output to its input pin in reset.
     - As for finding 14
   * - 18
     - The CI run-time budget no longer closed
     - 20 seeds of the whole stage for the gain would add about 40
       CPU-minutes.
     - costs CI time
     - Gain over mismatch shares the offset bench, on the analog core with
       phase sources.
     - CI log
   * - 19
     - The loop in cycle 15 was not measured
     - After the strobe the ADC, the CMFB and P leave the output, so the loop
       runs with its lightest load.
     - costs margin
     - The loop benches print margins for phase 2 after the strobe and for
       cycle 15. See finding 23 for the fix that this run called for.
     - Rows ``phase_margin_strobe_dm``, ``phase_margin_gap_dm`` and their
       ``_cm`` twins, every corner
   * - 20
     - Recovery from an over-range input was not stated
     - A clipped output is held into the next phase 1, where the OTA's gain
       has fallen.
     - none
     - The gain bench adds one +0.3 V sample and prints the error of the next
       two samples.
     - Gain bench figures ``overrange_next_mv`` and ``overrange_second_mv``
   * - 21
     - The plan claimed the OTA always has feedback
     - It has none in cycles 6 and 7, harmless because X floats undisturbed.
     - none
     - Plan text corrected.
     - Row ``held_output``, which reads cycles 6 and 7 too
   * - 22
     - The clock generator's counter dropped a state at ff, 1.62 V, 125 C
     - With a 2 ns maximum step and trtol 20, the counter ran 2, 3, 1, 2 in
       the fifth sample, so the settle bench found no phase-2 edge.
     - check can't run
     - The skip is an integration error, not a race: a step through a
       clock edge moved the flip-flops before their clock did, and the hold
       slack at that crossing is more than 0.13 ns. The stage fixture runs at
       the default trtol of 7. The settle bench at that crossing and the sine
       bench at tt give the same figures within the simulator's tolerance
       with the maximum step quartered.
     - The clock generator alone at ff, 1.62 V, 125 C, and the settle run at
       that crossing (crossing table)

Review of the clocking change
-----------------------------

The change of findings 13 and 14 was reviewed before it was built, against
the specification and the plan, on a copy of the switch block and the core with
phase sources and on a copy of the loop fixture. Its findings, with what was
done about each:

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The loop in cycle 15 had 39 degrees of differential margin at ss_cold
     - Loop fixture, phi2h alone, no ADC capacitor, P floating: 39.2 degrees
       at ss_cold, 37.5 and 48.9 degrees with two mismatch seeds there. Phase
       2 after the strobe gave 42.0 degrees.
     - blocks
     - The OTA's compensation capacitors grow from 0.8 to 1.6 pF. On the
       schematic the cycle-15 margin is then 66.0 degrees at ss_cold and the
       margin after the strobe 68.9 degrees.
     - Rows ``phase_margin_gap_dm`` and ``phase_margin_strobe_dm``, every
       corner, and the settling row
   * - 24
     - A held-output row with a zero input passes the first cut's fault
     - Without mismatch the injection of the R and Q gates is symmetric at zero
       input, so the first cut moved 0.00 mV at 0 V and 848 mV at +0.15 V.
       Within cycle 0 the changed design's output jumps by up to 129 mV at
       ss_cold and recovers, because Q reaches vicm before R.
     - should fix
     - The row runs at +-0.15 V at every corner and at +-0.125 V and zero over
       20 seeds. It reads the output at the end of each cycle, as the row is
       defined, and the jump inside cycle 0 is stated here.
     - Rows ``held_output`` and ``held_output_mismatch``
   * - 25
     - The reset-to-valid row judged only the differential output and only
       the first good sample
     - ss_cold, seed 7: the first output was within 0.0034% differentially
       while its common mode was 57 mV off.
     - should fix
     - The row counts the first strobe after which every output stays within
       0.1% of 1.2 V of the final one and within 30 mV of the input common
       mode, with a full-scale input. Sample 1 is the first strobe after the
       release of rst_n.
     - Rows ``reset_to_valid`` and ``reset_to_valid_mismatch``
   * - 26
     - The reset state fights the OTA
     - Over 8 seeds at ss_cold each output sat up to 166 mV from its pin with
       6.5 uA through the ties, which moved the pin itself by up to 33 mV
       through the 5 kOhm source. At release the output common mode was up to
       151 mV off and fell to a third each sample.
     - note
     - The reset-to-valid rows decide. The datasheet states the reset current
       into the input pins and that reset must be held for two sample
       periods.
     - Rows ``reset_to_valid`` and ``reset_to_valid_mismatch``
   * - 27
     - The break-before-make covers the NMOS halves only
     - At ff, 1.98 V, 125 C p2hb crosses half supply within a few
       picoseconds of p1. Under 0.3 fC of shoot-through was seen.
     - note
     - None. The switches bench prints the hand-over gaps of both halves
       (``handover_nmos_ps`` and ``handover_pmos_ps``).
     - Switches bench, every corner
   * - 28
     - The fixtures, benches and planted fault broke with the change
     - The core fixture held phi2 low in reset, the loop fixture and the
       switches bench drove only phi2, and the Q-gate fault patch no longer
       applied.
     - blocks CI
     - All were updated with the switch block. The planted fault now swaps
       p2hb for p2h on the Q gate's PMOS.
     - Fault ``q_gate_phase`` on row ``switch_on_resistance``
   * - 29
     - A strobe falls half a cycle after reset is asserted
     - ``sample`` clears on the falling edge after the reset edge, so if
       rst_n falls in cycles 8 to 14 the ADC samples an output that reset
       is pulling to the pins (read from the logic, not simulated).
     - note
     - None. The datasheet states that the conversion during which rst_n is
       asserted is invalid.
     - Not covered by a bench
   * - 30
     - Cycles 6 and 7 run without feedback
     - The output drifts at most 3.9 mV over 8 seeds at ss_cold, because R and
       Q float in cycle 7 and their off gates leak into them.
     - note
     - None, because the drift is far inside the 30 mV row. Holding R and Q on
       vicm through cycle 7 would cut it to 0.3 mV.
     - Rows ``held_output`` and ``held_output_mismatch``

Review of the finished specification and of the gain modes
----------------------------------------------------------

The stage that met the whole specification at gain 4 was read once more as
netlists, layout scripts, extracted netlists and results, bench by bench
against the rows. The plan was then changed to add gains 2 and 8, a reset
without input load and shorter benches, and that change was read before it was
built by a reviewer who had no part in it, against the specification and the
built stage, by hand and with a linear model of the switched network. The
findings are recorded in the section "Review of the finished specification" of
the design review of the Howcap plan and are numbered on from the list above.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Reset loaded the input pins
     - With phi1 and phi2 both high in reset, the CMFB's switches tied each
       output to its own input pin, which carried up to 66.7 uA at 0.2 us into
       reset and 3.3 uA at 2.2 us. The first build of the new reset still gave
       2.44 uA at tt, because the CMFB's phase-1 drive was phi1 itself.
     - blocks
     - In reset the CMFB runs its two phases from the running count, X and P
       stay on vicm and a reset-only transmission gate shorts outp to outn.
       The CMFB's phase-1 drive excludes phi2, phi2h and phase 2.
     - Row ``reset_input_current`` (reset_input bench, zero and full-scale
       inputs, every corner)
   * - 32
     - The noise estimate left out the source and used the wrong phase-2 state
     - The 5 kOhm sources were noiseless, the phase-2 analysis ran with P on
       vicm although P floats at the strobe, and X's capacitance was a typed
       number. The estimate was 10 to 15% low.
     - should fix
     - The sources are noisy resistors, P floats in the phase-2 state and X's
       capacitance is read from an AC run of the netlist.
     - Rows ``noise`` and ``noise_modes``
   * - 33
     - The gain rows held each level for two samples, the specification four
     - The gain bench read samples 2 and 4 of two-sample holds and the
       mismatch run held three.
     - should fix
     - Every level is held four samples, the gain is taken from the last of
       each and the over-range case follows them.
     - Rows ``gain_error``, ``gain_error_modes`` and
       ``gain_error_mismatch``
   * - 34
     - The sine fit would pass a lost 100 ns
     - The fit accepted any delay from 0 to 100 ns, and 100 ns at full scale
       is 2% of 1.2 V.
     - should fix
     - The fitted delay is a row of its own, at most 50 ns.
     - Row ``sine_delay``, every corner
   * - 35
     - The OTA's supply rejection rests on a tuned strip
     - xp and xn are contacted on opposite sides of the pair and a stub and a
       strip balance the fold coupling. The worst seed is 72.7 dB against the
       70 dB stretch, and any wiring change moves it.
     - should fix
     - Not built yet. The OTA's X, bias and pin wiring is to be redrawn
       symmetric by construction with the other drawn blocks.
     - Rows ``psrr`` and ``psrr_stretch`` at the worst seed, listed as open
       in ``signoff/pending``
   * - 36
     - Two documents claimed more than their runs
     - The README called the first sample after reset valid while the
       20-seed row gives 2 samples, and datasheet tables came from runs before
       the last OTA layout change.
     - note
     - The README and the datasheet give the figures of the CI run that they
       name.
     - Reading of the README and the datasheet
   * - 37
     - A gain change at the edge that begins cycle 0 races the R and Q
       hand-over
     - From gain 8 at +0.6 V to gain 2, C1b would leave X with its phase-2
       charge while R and Q float, so the first gain-2 sample would be about
       87 mV off.
     - blocks
     - The clock generator registers the pins at the edge that begins cycle 0
       and changes the mode bits at the edge that begins cycle 2, when X is
       back on vicm. Mode and hold switches break before they make.
     - Row ``gain_change`` (six transitions, every corner), the clock
       generator bench at every cycle, fault ``mode_from_pins``
   * - 38
     - A reset that ties the outputs to a bias level of the stage leaves the
       CMFB at the wrong common mode
     - With the outputs on vicm (0.5 V at ff_hot) the sense capacitors start
       0.4 V off and the first three samples are 133, 44 and 15 mV off.
     - blocks
     - The reset of finding 31, in which the CMFB keeps running. The minimum
       reset is 5.25 us, the shortest that gave a valid first sample at every
       corner (4.25 us) plus one sample period.
     - Rows ``reset_to_valid``, ``reset_to_valid_mismatch`` and ``startup``
   * - 39
     - Gain 2 loses its margin in the light-load loop states
     - In gain 2 the feedback factor at the light-load crossover is about
       0.62, and cycle 15 and the state after the strobe fall to about 40
       degrees. Without compensation gain 8 would fall to 38 degrees.
     - blocks
     - Gain 2 adds 1.1 pF on each output through a mode2 switch, and gain 8
       keeps the gain-4 compensation. Without the added capacitance the loop
       fixture gave 45.7 degrees in gain 2.
     - Every loop row in gains 2 and 8, every corner
   * - 40
     - The per-mode budgets did not add up
     - Gain 8 needs at least 94 dB of OTA gain and a time constant of at most
       49 ns, and gain 2's fixed noise is about 91 uV.
     - blocks
     - Gain 8's settling was run on the present OTA before any speed-up and
       missed at three corners. The cause was not the OTA but the idle gain-2
       compensation plates, which the off switch clamped below avss in gains
       4 and 8; with each plate tied to its output outside gain 2, gain 8
       settles to 0.074% at ss_hot (settle bench, analog core, OTA and CMFB
       extracted), so no speed-up was built and gain 8 keeps gain 4's
       compensation. Noise in gain 2 is 120 to 128 uV at 125 C (CI run of commit 02c80dd).
     - Rows ``settling_modes`` and ``noise_modes``, every corner; the notes
       on the compensation plates and on gain 8's settling

Review of the gain modes
------------------------

The stage with gains 2, 4 and 8 on commit 7eb563a, with every row met, was read
as netlists (the mode switches, their drivers and the reset short in the switch
block, the gain register of the clock generator and the plan of the capacitor
array) and as waveforms of a gain change at tt, and the time of every bench
was read from its CI log. Solver options were tried side by side on the
whole-stage sine bench. The plan was then changed (Howcap architecture, Gain
modes and Benches and run time), and a reviewer who had no part in the change
read it against the specification and the built stage, with short simulations
of a scratch copy (schematic OTA and CMFB, the bias of gain 8 raised by scaling
the bias block's reference). The findings are recorded in the section "Review
of the gain modes" of the design review of the Howcap plan and are numbered on
from the list above.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The CI run takes 46 minutes against 30
     - The stage's part of the run took 38 minutes. The eight whole-stage
       jobs (sine 1178 to 1392 s, start-up 1020 to 1141 s a corner) held every
       core for about 20 minutes, and 125 CPU-minutes of core benches followed
       (psrr 48, offset 19). The sine bench reads 16 samples after 4 warm-up
       samples, and the start-up bench reads 12 strobes after the release
       where 6 decide both of its rows. ``.options bypass=1`` ran 21% faster
       but moved the sine error from 0.0043% to 0.0288%, and KLU crawled.
     - costs CI time
     - Every record is cut to what its rows need and starts from a settled
       state. Another integration method is used only where finding 45
       allows it. The small configurations run beside the large one.
     - The CI runs of commits 84c9d68 and dd63da5 on clean clones, which
       took 25.2 and 36.1 minutes on 8 cores with the same benches (sine
       10.25 us, start-up six strobes after the release, psrr one ripple
       period after two samples, the small configurations beside the large
       one). The pending item ``stage_runtime`` stays open.
   * - 42
     - Gain 8 has the least margin of any mode, and its accuracy depends
       steeply on the source
     - Settle bench in gain 8: 0.074% at ss_hot and 0.038% at ss_cold against
       0.1%, where gain 4 gives 0.0088%. The gain error at ss_hot (0.058%) is
       the same incomplete settling, because every sample moves the 4 pF of
       C1 through the source by the whole input. The switches and the array,
       once drawn, add their parasitics to X and the outputs.
     - costs margin
     - A mode8 bit adds OTA current in gain 8 before those blocks are drawn.
       The core fixture's source resistance is the parameter ``rsource``, and
       ``make source-sweep`` finds, for each gain at its worst corner, the
       largest source that keeps the gain error within 0.5% and the settling
       within 0.1%, for the datasheet.
     - Rows ``gain_error_modes`` and ``settling_modes`` in gain 8, every
       corner, and the recorded source sweep. With the speed-up (commit
       84c9d68) gain 8 settles to 0.025% at ss_hot with 5 kOhm, keeps both
       limits up to 5 kOhm there, and misses the settling limit at 10 kOhm
       (0.124%); gains 2 and 4 keep both limits up to 20 kOhm.
   * - 43
     - More current per device cannot speed up gain 8 at ss_hot
     - Settle bench in gain 8 at ss_hot, schematic core, every mirror scaled:
       0.065% unscaled, 0.049% at +12.5%, 0.041% at +25%, 0.039% at +37.5%,
       0.041% at +50% and 0.063% at +75%. The PMOS stack keeps 53, 23 and
       then 8 mV, the OTA's gain at full swing falls from 94.4 to 86.2 dB, and
       the memory error grows from 0.012% to 0.020% of 1.2 V. Extracted, the
       best would be near 0.048%.
     - costs margin
     - Parallel OTA units (sources, cascodes and sinks) switched in by mode8
       keep the current density and headroom of gain 4. They are sized from a
       settle sweep at ss_hot for 0.04%, and each output stack keeps 50 mV at
       ss_hot in gain 8.
     - Row ``ota_headroom_gain8`` (OTA bench in gain 8, every corner) and the
       settling rows. Units of +50% were built, and in the CI run of commit
       84c9d68 gain 8 settled to 0.025% at ss_hot with at least 50 mV in
       each output stack.
   * - 44
     - The shorter records alone do not bring the CI run within 30 minutes
     - At 60 to 80 s a simulated microsecond, the sine bench (9 to 11 us)
       takes 600 to 880 s and the start-up bench (12.25 us) 735 to 960 s. With
       the psrr warm-up cut, the run still needs about 230 CPU-minutes, about
       33 minutes on 8 cores.
     - costs CI time
     - The bench budgets are set from the measured rate, a cheaper
       integration method is used where finding 45 allows it, and the
       run-time item stays open until a CI log confirms the total.
     - The CI runs of commits 84c9d68 and dd63da5, 25.2 and 36.1 minutes
       on 8 cores, with the sine, start-up and psrr benches on trapezoidal
       integration. The pending item ``stage_runtime`` stays open.
   * - 45
     - Agreement with gear at tt and one slow corner does not prove another
       integration method
     - On a small switched node (lvt switch, 5 kOhm source, 100 fF held,
       2 ns maximum step, reltol 1e-4) trapezoidal and gear differed by
       39 uV at tt, 207 uV at ss and 341 uV at ff, and gear itself was
       421 uV from a converged run at ff. Supply rejection shows only with
       mismatch. The core benches are converged at gear: gain 8's gain and
       settle figures at ss_hot and ff_hot moved by at most 0.0001% with the
       step quartered.
     - check can't fail
     - A bench changes its method only where its figures match a converged
       run (maximum step quartered) at every corner that its rows use,
       ff_hot included, and for supply rejection at the worst seed. The
       comparison is recorded in the bench's note.
     - The note on the benches' integration method, which compares the
       sine and start-up benches at all four corners and the psrr bench
       over 15 seeds and at its worst seed with gear at a quarter of the
       maximum step. The current bench kept gear, because its dvdd current
       moved by 1.7% against a tolerance of 1%.
   * - 46
     - Six strobes after the release decide the start-up row only up to 10
       samples
     - The row needs a run of valid strobes after the first valid one, so a
       stage first valid at sample 12, inside the limit of 20, would get no
       figure from a six-strobe bench and fail.
     - note
     - None in the bench. A stage that needs more than two samples after the
       release already fails the reset-to-valid row, and the datasheet states
       what the start-up bench can decide.
     - Rows ``startup`` and ``reset_to_valid``, and the datasheet's test
       conditions
   * - 47
     - The supply-rejection stretch fails on other seeds
     - The worst of another set of 20 seeds falls below 70 dB, while the
       sign-off run's 20 give 73.45 dB.
     - should fix
     - Finding 35's symmetric redraw, not built.
     - Pending item ``ota_wiring_symmetry``
