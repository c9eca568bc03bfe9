# Threshold shift with common mode

In the first sub-ADC the signal pair and the ladder pair of each preamplifier
shared one rppd tail. When the input common mode left 0.6 V, one pair took the
tail current from the other, so the two transconductances no longer matched. A DC
sweep of the preamplifier alone at typical (a copy of `sa_pre` with the taps at
0.55 V and 0.65 V) put the upper threshold at 204, 147, 100, 66 and 43 mV for a
common mode of 0.54, 0.57, 0.6, 0.63 and 0.66 V. Giving each pair its own rppd tail
was not enough, because a resistor tail still follows its own common mode and the
pairs were far into saturation at 100 mV: the same sweep gave 174 mV and 75 mV at
the ends of the range at slow_cold.

Each pair now has an NMOS current-source tail (8/2 um, 10 uA), mirrored from a
small bias branch inside the sub-ADC, and the pairs have a W/L of 4 so that they
stay closer to linear at 100 mV. The `subadc` bench ramps both thresholds at 0.57 V,
0.6 V and 0.63 V of input common mode and prints `th_error_mv`. The schematic gives
at most 3 mV at typical and slow_cold and 1 mV at fast_hot (`signoff run
signoff/leabit.toml`, row `subadc_threshold`), which is the 2 mV step of the
ramps plus the 0.7 % that the ladder switches take from the taps. A copy of the
deck with the outer ramps at 0.54 V and 0.66 V gave at most 5 mV at slow_cold and
3 mV at fast_hot.

The first version took the long tails straight to vss. In power-down their gates
are clamped to vss, but a long lv NMOS leaks more than a short one: an operating
point at fast_hot gave 68 nA for one 8/2 um tail at 0.8 V of drain against 3.5 nA
for a 2/0.13 um switch, and the bench read 0.34 uA in power-down against 0.12 uA
for the first sub-ADC. Each preamplifier now has a 4/0.13 um switch under its two
tails, as the resistor tail had, and the bench reads 0.17 uA at fast_hot.
