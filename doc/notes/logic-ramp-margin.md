# Ramp levels near the first threshold

The first run of `tb/logic_tb.sv` around the ideal model kept every level at
least 1e-3 Vr from each decision threshold and reported two failures: no level
could be found for codes 383 and 639. The ramp tries levels up to 0.4 LSB on
either side of (code - 511) LSB, and for these two codes that point is -100 mV
or +100 mV, where the input itself sits on a sub-ADC threshold. 0.4 LSB is only
0.78e-3 Vr, inside the margin.

The margin is now 1e-4 Vr (40 uV at the comparator). The ideal model decides
in double precision, so that is still far wider than any rounding, and the
ramp finds levels for all 1024 codes 0.1 LSB from the threshold.
