# Preamplifier offset and mux settling

With 2/0.5 um pairs, ten mismatch samples of the `subadc` bench at typical
(schematic, seeds 1 to 10) spread the upper threshold from 75 mV to 111 mV, with a
sigma of 10 mV and a worst threshold error of 25 mV. DC sweeps of the preamplifier
alone with the kit's mismatch models gave nearly the same spread, so the latch adds
little. Pairs of 4/1 um have the same W/L and four times the area, and the same
sweeps gave about half the spread.

The larger gates then slowed the input mux. At slow_cold the first strobe on o1
comes 6 ns after the mux has switched from vin, and the mux output has to move by
200 mV. With the 2 um transmission gates (16 kohm at slow_cold) dl fell one strobe
late, and the bench read `t_decide_ns` of 10.9 ns. The mux gates are now 4 um, and the
decision takes 0.94 ns at slow_cold. In the macro the strobe comes about 15 ns after
ph rises, so the bench is the harder case.
