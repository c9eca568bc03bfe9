# Comparator kickback onto the threshold inputs

The first sub-ADC fed the mux outputs and the ladder taps straight into a StrongARM
with two input pairs. In the first typical run of the `subadc` bench dh never rose
at +105 mV and dl never fell at -105 mV. A transient showed why. When the tail opened,
the comparator gates on the mux outputs dropped by 110 mV and 160 mV, with only the
mux switches to restore them, so the comparison saw an error far larger than its
5 mV overdrive.

Equal 100 fF capacitors on the mux outputs cut the kick to between 36 mV and 78 mV
on the four gate nodes (taps included), but the thresholds were still near +112 mV
and below -120 mV.
Each comparator now has a static four-input preamplifier (about 20 uA at typical,
gain near 3, rppd loads and tail) ahead of a one-pair StrongARM, so the kick lands on
the preamplifier loads. The capacitors on the mux outputs were removed again to spare
the OTA1 output. The thresholds are now +98.5 mV and -98.5 mV at typical.
