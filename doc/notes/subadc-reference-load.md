# Reference load of the ladder

The first threshold ladder was eight 2.5 kohm rppd units between vrefp and vrefn
and drew 19.6 uA at typical (`i_ladder_ua` of the `subadc` bench). The benches drive
each reference through 50 ohm, so vrefp and vrefn each moved by about 1 mV and every
code followed a reference of 0.398 V instead of 0.4 V. The wake-up code at +360 mV
came out as 974 where an ideal 1.5-bit cyclic conversion gives 972.

The ladder units are now 25 kohm (1/95 um), so the ladder draws 2.0 uA at typical,
1.9 uA at slow_cold and 2.2 uA at fast_hot (`i_ref_ua`, schematic). That moves each
reference by 0.1 mV through 50 ohm. The power-down switches at both ends are ten
times smaller (8 um PMOS, 3.2 um NMOS) and still take 0.7 % of the ladder each. The
tap capacitors grew to 0.4 pF, so the taps settle with a time constant of about
19 ns. After power-down is released they are within 0.1 mV in about 120 ns, which is
well before the first decision.
