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
