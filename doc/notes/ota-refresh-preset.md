# CMFB refresh capacitor preset

Each OTA refreshes its small CMFB capacitors on cf1 and shares them with the sense
capacitors on cf2. OTA2 uses cf1 = ps and cf2 = pa, so after a wake count its first
phase A shares refresh capacitors that no phase S has charged yet. The `init` switches
preset only the sense capacitors.

## What failed

The fast_hot gain run gave err_pct = 0.341 %. The common mode of o2 moved from
0.565 V to 0.50 V during the first A, and in the first S o2n fell below the 0.4 V
floor of the output swing.

## Fix

A second set of 1 um transmission gates, closed while `init` is high, ties the top
plates of the refresh capacitors to vcm and the bottom plates to vcmfb, in parallel
with the cf1 switches. The fast_hot gain run then gave 0.267 %, and the common mode
of o2 stayed between 0.56 V and 0.58 V through the first S.
