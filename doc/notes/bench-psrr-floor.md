# Supply-rejection floor raised by the CMFB settling

At tt, 10 of the 20 mismatch seeds of the first psrr run printed no rejection
figure: the spare DFT bins lay only 4.8 to 9.2 dB below the ripple bin,
against the 10 dB that the bench demands.

vcmfb starts at 0 V in the transient, and the switched-capacitor CMFB removes
two thirds of its error each sample, so after four samples the output common
mode still drifted by a few millivolts. Mismatch turned that drift into a slow
differential trend of a few microvolts, which leaked into every bin.

The core fixture now holds vcmfb at its steady-state level (vcmb plus the
output common mode less the input's) through a switch during reset, and opens
the switch for good at 200 ns. All 20 seeds then give a figure, the worst 72.4
dB, with floors 89 to 118 dB, on the schematic at tt. The start-up bench keeps
every node at 0 V and does not use this fixture.
