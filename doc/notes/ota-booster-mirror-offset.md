# Booster mirror cascode and the fold node level

## What failed

The first cascoded booster mirrors had a cascode on both sides, with the
bottom gates on the top of the diode side. `signoff sim` of the `ota` bench
(schematic) showed the diode-side cascode 124 mV into triode at fast_hot: the
diode node sits one VGS above vss, about 0.25 V there, which cannot hold both
VDSATs of about 0.17 V at 85 C.

With the cascode on the output side only, the two sides of each mirror sit at
different VDS (0.40 V against 0.13 V at slow_cold), so each booster carries an
offset. The PMOS boosters then held the fold nodes about 12 mV higher than
vbpc, and the fold sources fell 3 mV and 10 mV into triode at typical and
slow_cold (schematic, with the fold sources of `ota-fold-ratio` attempt 1). A
plain mirror on the PMOS boosters avoided the offset but gave 65.5 dB at
ff, 1.14 V and 85 C with 0.4 V of output.

## Fix

The PMOS boosters keep the cascoded mirror, and the current source of the
vbpc follower (xfkr) draws 5 % more than half of the fold followers' sources,
which moves vbpcl and so the fold nodes down to match. The `ota` bench on the
extracted OTA gives `fold_vsd_mv` of 168.7 mV at typical, 126.2 mV at
slow_cold and 213.5 mV at fast_hot, against 174.0 mV at typical with the plain
24/4 um mirrors. The NMOS booster offset lifts the sink drains by about 9 mV,
which adds to the sink margin.
