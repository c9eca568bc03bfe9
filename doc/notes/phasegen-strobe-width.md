# Strobe width and clock duty

The strobe starts at the falling clock edge and ends when an RC delay of the gated
clock trips. After the PMOS of the delay driver was cut to 0.5 um for leakage, the
`phasegen` bench at typical read a strobe of 4.60 ns where it had read 5.09 ns. The
delay capacitor recharged only through that weak PMOS and the 31 kohm resistor during
the 16.7 ns of clock high, so each pulse started from below vdd and the width
depended on the clock duty cycle.

A PMOS from vdd to the capacitor, gated by the delay input, now recharges it as soon
as the input falls. With the resistor at 46 um the strobe is 4.93 ns at typical,
6.34 ns at slow_cold and 3.97 ns at fast_hot.
