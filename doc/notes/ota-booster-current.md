# Gain boosters too slow at fast_wcs

At the fast_wcs crossing (ff transistors, wcs resistors and capacitors, 1.14 V,
85 C) the averaged gain error of the `gain` bench was 0.752 %, with phase A
alone 0.576 % off, where every corner gave 0.126 % or less. The `ota` bench
gave 74.0 dB and 72.5 deg there, so the small-signal figures did not show it.
Read 10.5, 5.5 and 0.5 ns before C3 samples it, Va was 0.36072, 0.35703 and
0.35888 V, so OTA1 was still ringing by about 2 mV at the end of phase A.

The wcs rppd resistors lower the bias current, and with it the tail current of
the gain-boost amplifiers, whose bandwidth then falls towards the main loop's.
Each run below is `signoff sim tb/crossings.toml gain --corner fast_wcs` on a
copy of the tree with the extracted OTA changed as stated.

| Change | err_pct | err_a_pct |
|---|---|---|
| none | 0.752 | 0.576 |
| 50 fF from each booster output to its rail | 1.245 | 0.915 |
| booster tails twice as wide (40 uA and 68 uA) | 0.0008 | 0.014 |

Slower boosters rang more, and faster ones settled from one side. The booster
tails (`xbnt1 xbnt2 xbpt1 xbpt2`) are now twice as wide in the schematic and
the layout. On the drawn OTA this gave 0.0118 % at fast_wcs and 0.0192 % at
slow_cold (from 0.126 %), the OTA gain fell by about 0.5 dB (70.9 dB worst, at
fast_hot with 1.14 V) and the phase margin stayed above 72 deg. The layout
kept its area of 15,628 um2, and `signoff run signoff/ota.toml` ended in
SIGNOFF PASS. The two OTAs draw about 0.22 mA more in all.
