# Loop testbenches that stopped at their first step

## What failed

At four of the specification's crossings at 1.62 V and 125 C (ss with low passives, ff with low and high passives, and sf), loop_dm and loop_cm stopped at about 1e-14 s with "Timestep too small ... trouble with node inp", so they printed no margin. The same testbenches ran at tt, at ss with high passives and at fs.

## Cause

The DC paths of X and vcmfb ran through 1 MH chokes that stayed in the circuit during the clocked transient. At a femtosecond step the companion resistance of such a choke is 2L/h, about 1e20 Ohm, and Newton's iteration lost its precision on the nodes around it. A 1 kH or 1 H choke ran, a 1 GH one failed sooner, and changing the integration method or starting from DC phase levels did not help. A tighter reltol passed by chance at one crossing only.

## Fix

Each DC path now runs through a switch that is open while the phases are clocked, and the chokes drop to 1 uH for the transient and return to 1 MH for the operating points and the AC runs. Because the circuit's own reset state now defines X, vcmfb and the outputs, the transient starts from reset (phi1, phi1a, phi2 and phi2a high, phi2h low) and needs no DC path at all.

At the sf crossing the transient then ran, but the phase-1 operating point missed it by 24.7 mV in output common mode, above the 20 mV bound, while vcmfb agreed within 0.2 mV. With vcmfb fixed, the output common mode moves about 170 times as far as vcmfb, so the common-mode DC path now adds the offset of the CMFB's charge that the transient shows in each phase. The two operating points then lie within 13 mV of the transient at every crossing.
