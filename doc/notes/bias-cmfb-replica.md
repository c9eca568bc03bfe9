# vcmfb replica accuracy

The switched-capacitor CMFB holds the output common mode at vcm plus the difference
between the sink gate voltage that the OTA needs and vcmfb. The bias makes vcmfb with
an eighth-size replica of one OTA side, in which the fold source current minus half
the tail current flows into a diode-connected sink. You can read the difference from
the ota bench, whose servo holds the outputs at VCM, as `v(xota1.cmc) - v(vcmfb)`.

## What failed

The difference was 6.0 mV at typical, 19.9 mV at slow_cold and -10.8 mV at fast_hot.
At slow_cold the tail copy drew 24 % more than the OTA half tail, because its drain
sat on vcmfb (0.39 V) while the OTA tail sits near 0.23 V, and at L = 0.3 um the
current follows VDS closely. Through the output preset switches this offset moved
the output common mode by more than 100 mV (`ota-init-preset.md`).

A PMOS cascode gate taken from an NMOS follower on vbpc was also tried for the fold
source copy. It matched the fold node at typical and fast_hot, but put the copy in
triode at slow_cold (VDS of 0.10 V) and made the offset 17 mV there, so that cascode
gate stays on vbn.

## Fix

The replica now has a copy of an input device between the fold copy and the tail
copy, with its gate at half the supply from an rppd divider (about 6 uA, opened in
power-down). Its tail copy then sits within 35 mV of the OTA tail. The difference is
now -1.9 mV at typical, 6.6 mV at slow_cold and -9.6 mV at fast_hot. Most of what is
left at slow_cold comes from the replica sink, which runs at VDS = vcmfb while the
OTA sinks sit at vbnc.
