# Fold sources against the OTA tail

While an OTA slews, its whole tail current flows through one input device, so
the fold source on that side must carry all of it and still feed its cascode.
The row `ota_fold_ratio` asks for each fold source to carry at least 1.2 times
the whole tail at every corner. The OTA as drawn has a 173 uA tail and 138 uA
fold sources at typical, and the `ota` bench prints `fold_ratio` of 0.79 at
typical, 0.86 at slow_cold and 0.72 at ff, 1.14 V and 85 C (extracted OTA,
the currents read from replicas in the bench), so the row is not met and stands in `signoff/pending`.

The ratio cannot be raised inside the power of the OTA without losing the
settling of the stage. The ratio moves by about 15 % over the corners,
because the fold sources sit 0 mV to 30 mV above VDSAT (the level of vbpc)
while the tail follows vbn, so 1.2 at the worst corner needs about 1.45 at
typical. Each attempt below kept the analog power at typical at or below the
0.54 mA of one OTA.

## Attempt 1: a smaller tail on a wider pair

Tail 100 uA (38.4/0.3 um), pair 80/0.4 um, fold sources 157 uA (80/0.3 um),
sinks 64/0.5 um, cascoded short booster mirrors. `fold_ratio` was 1.57, 1.77,
1.40 and 1.34 at typical, slow_cold, fast_hot and the fast_wcs crossing, and
the `ota` bench met every other row. The tail fell to 67 uA at slow_cold, and
`make gain` (extracted OTA and array) gave 0.247 % at typical and 0.979 % at
slow_cold (0.356 % on the schematic), against the 0.25 % of the `gain` row.
At slow_cold OTA1 settled with a time constant of about 5 ns and was still
1.4 mV short of its level at the sampling edge (a copy of the gain deck that
saved the OTA nodes).

## Attempt 2: a tail that follows the fold sources

The tail mirrored a local NMOS diode fed by a 10/0.3 um copy of the fold
source on vbp, so that both currents come from the same line. The slow_cold
gain error fell to 0.121 % (schematic), but `fold_ratio` was 1.19 at typical
and 1.05 at fast_wcs (schematic), because the fold sources sit at the edge of
triode and the saturated copy does not follow them.

## Attempt 3: the same with a smaller copy and a lower fold node

An 8/0.3 um copy and the vbpc follower source 15 % over half of xfkp, which
put the fold nodes about 15 mV lower. `fold_ratio` was 1.47, 1.69, 1.27 and
1.33 at typical, slow_cold, fast_wcs and ff, 1.14 V, 85 C (schematic), but the
slow_cold tail was back near 70 uA, with loop crossovers of 44 MHz and 52 MHz
(OTA1, OTA2) against 60 MHz and 69 MHz for the drawn sizes, and the gain at
ff, 1.14 V and 85 C was 66.8 dB, 0.8 dB over its row.

## What remains

The tail and fold sources keep their sizes. With the 173 uA tail, meeting the
row needs fold sources near 230 uA, about 180 uA more in each OTA, which is a
third over its power. The other way is a fold source held in saturation over
the corners by the bias, so that a tail mirrored from the fold source line
keeps a fixed ratio and about 1.3 at typical is enough.
