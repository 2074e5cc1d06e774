# The middle of the OTA's source row lay too far from an n-tap

## What failed

The first OTA layout placed the eight PMOS source units (pfet_01v8, 31.25/1, 4 fingers each) in one row inside the nwell's tap ring. Magic's full rules reported LU.3 (p-diffusion more than 15 um from an n-tap) in a band about 3.6 um high at mid-height of the row, everywhere within 19.9 um of the axis.

## Cause

The fingers are 31.25 um long, so the middle of the row lies 16.8 um from the top and bottom sides of the ring, and the inner units lie more than 15 um from its left and right sides.

## Fix

Two n-tap strips on avdd now split the row between the second and third unit of each half, at x = -11.66 and 11.66 um. The gaps there grew from 0.27 to 0.71 um and the row from 45.5 to 46.4 um. Magic then reported no violation.
