# The gain-8 units cost the light-load loop states their margin at the crossings

## What failed

After the gain-8 OTA units were drawn, the closest crossing of the differential loop bench was run
again at vdd 1.98 V, dvdd 1.62 V and -40 C in each gain, with `signoff sim
signoff/crossings/crossings.toml loop_dm --corner C --at vdd=1.98 --at dvdd=1.62 --at temp=-40
--at gain=G` on commit 84c9d68 (OTA and CMFB extracted, the rest schematic).

| Corner | Gain | After the strobe (deg) | Cycle 15 (deg) |
|---|---|---|---|
| sf_typrc | 2 | no figure | no figure |
| sf_typrc | 4 | 55.49 | 50.26 |
| sf_typrc | 8 | 60.81 | 56.09 |
| ss_lowrc | 2 | 54.73 | 52.66 |
| ss_lowrc | 4 | 55.12 | 52.28 |
| ss_lowrc | 8 | 59.80 | 57.27 |

The target of both states is 55 degrees. Before the units, gain 4 at sf_typrc gave 60.6 and
55.1 degrees. In gain 2 at sf_typrc the phase-1 operating point lay 224.5 mV from the transient,
so the bench gave no figure; the margins it printed without trusting that point were 54.6 and
50.7 degrees. At the four locked corners every margin is still met (cycle 15 at ss_cold: 61.6
degrees in gain 4, in the CI run of commit 84c9d68).

## Cause

Outside gain 8 the units are off, but their drains and straps stay on the fold nodes. The
extracted wiring on those nodes grew from 151 to 195 fF, and the units' junctions come on top, so
the non-dominant pole of the folded cascode moved down. The light-load states (after the strobe
and in cycle 15), which already had the least margin, lost about 5 degrees.

## Fix

None yet. The units' fold-node wiring can be shortened when the OTA is redrawn symmetrically, or
gains 2 and 4 can take more compensation, at some cost in settling. The case stays on the pending
list until one of them is built and the crossings are run again.
