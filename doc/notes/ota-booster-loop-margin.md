# Gain-booster loop margin

The `ota` bench breaks each booster loop at its output. The forward half
drives the booster output and reads the booster input, and the return half
drives the booster input and reads the booster output, as the common-mode
loops are measured at cmc.

## What failed

The NMOS boosters take their input on the cascode source, so the return half
also reads the cascode's own gate-source capacitance, which couples the
driven sp straight onto gnp in phase. With the 100/0.5 um cascode this term
is about 0.68 of the booster output swing at high frequency, and the NMOS
booster margins came out at 49 deg to 57 deg (schematic), under the 60 deg of
the row `ota_booster_margin`. The PMOS boosters, first cut at the fold node,
gave 54 deg to 57 deg for the same reason, since the fold node is the PMOS
cascode's source.

100 fF on each NMOS booster output raised their margin to 63 deg to 66 deg,
but the booster crossover fell to 60 MHz to 69 MHz against 46 MHz to 52 MHz
of main loop crossover, and `make gain` at typical (extracted) gave 0.252 %
of gain error, against 0.134 % (schematic) without the capacitors. 70/0.4 um
cascodes with 125 fF and 45 uA booster tails gave 59 deg at fast_hot
(schematic) and 0.242 % at typical (extracted). Each of these runs had the
fold sources of `ota-fold-ratio` attempt 1. Slow boosters leave a slow
settling term in the stage, as the note `ota-booster-current` found.

## Fix

The PMOS booster loops are now cut at the follower outputs (fpl, fnl), which
are the booster inputs and couple little back. The NMOS boosters carry 68 uA
in their tails instead of 34 uA and about 125 fF on each output, so their
crossover stays near 100 MHz while the cascode gate is a smaller part of the
load. With the drawn tail and fold sources, the extracted OTA gives every
booster loop 60.8 deg to 67.5 deg over typical, slow_cold, fast_hot, ff at
1.14 V and the crossings fast_wcs and slow_bcs, and `make gain` gives
0.053 %, 0.118 % and 0.039 % at typical, slow_cold and fast_hot, 0.056 % at
ff with 1.14 V and 0.050 % at the fast_wcs crossing. In the closed loop the
cascode source follows its gate, which bootstraps much of the gate-source
capacitance, so the NMOS figure of this bench is likely pessimistic.
