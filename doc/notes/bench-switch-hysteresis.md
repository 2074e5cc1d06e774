# DC-path switch that kept its transient state

At ff_hot the noise bench printed no figure: its phase-2 operating point put X
at 0.739 V against 0.899 V in the transient. A second run of the same deck put
the phase-1 point off instead, with phase 2 correct.

The switches that connect the DC paths had 0.1 V of hysteresis. ngspice then
keeps a switch's state from the analysis before, and after the transient,
where the switches are open, the operating point sometimes started with a
switch open although its control sat at 1 V. X then floated on the leakage of
the P switches towards vicm.

The switches of the noise bench and of the core fixture's CMFB start now have
no hysteresis, so their state follows the control voltage alone. Three runs at
tt, ss_hot and ff_hot then gave operating points within 15.2 mV of the
transient, and the noise figures 87.3, 86.6 and 89.3 uV on the schematic.
