# Supply rejection of the drawn OTA

## What failed

With the OTA and the CMFB extracted, the psrr bench gave 67.67 dB at the worst of 20 seeds at tt, against the stretch row's 70 dB (the 60 dB row was met). The schematic gave 72.48 dB at the worst of the first seven seeds, and the extracted stage without mismatch gave 71.2 dB, so the layout itself carried most of the ripple.

## Cause

Separate runs of seed 7 (ngspice on the signoff deck, outside signoff) fed one block at a time from a quiet supply, and took vicm or vcmb from a quiet copy of the bias block. The CMFB, the switches, vicm and vcmb each changed the result by less than 0.2 dB. The ripple came through the OTA with its bias, and the extraction showed why: xp had 0.27 fF more coupling than xn to the fold nodes, 0.09 fF more to avdd and 0.06 fF more to vbp. All three follow avdd, so each phase-1-to-phase-2 change of the supply put a differential charge on X, which C2 turns into output. The fold columns crossed the xp gate straps three times and the xn straps once, and ran over gate fingers of the input pair.

## Attempts

Each attempt was judged with `signoff sim signoff/howcap.toml psrr --corner tt --samples 7` on the extracted OTA and CMFB.

| Attempt | Change in `layout/ota.tcl` | Worst of 7 seeds |
|---|---|---|
| 0 | none | 67.67 dB |
| 1 | a stub of each fold column across the lower xn strap | 68.64 dB |
| 2 | as 1, with the fold columns moved into the gaps between input units, clear of the gate fingers | 68.76 dB |
| 3 | as 2, with a foldn strip along the right half of the lower xn strap | 72.74 dB |

## Fix

Attempt 3 is kept. With all 20 seeds the worst is 72.74 dB (sample 7, from 72.74 to 93.28 dB), and without mismatch 81.0 dB. The OTA still passes DRC and LVS in `signoff/ota.toml`. The balance was set on the tt extraction and will move if the wiring around the input pair changes, so recheck the xp and xn coupling to fold, avdd and vbp after any such change.
