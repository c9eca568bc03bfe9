# Bias reference levels across corners

vbnc (the sink drain level) and vbpc (the fold node level) are set by a copy of the
core current in an rppd resistor. The constant-gm current runs from 0.62 times its
typical value at slow_cold to 1.48 times at fast_hot, so the levels spread with it.
With vbnc at 0.22 V typical, the slow_cold run showed only 24 mV between the sink VDS
and its VDSAT. When the vbpc resistor was lengthened by the same amount, the fast_hot
run showed the PMOS cascode margin falling to 71 mV and the gain to 71.6 dB.

The two resistors are therefore set separately. vbnc is 0.23 V at typical and vbpc
is 0.24 V below vdd. The margins are 32 mV (sink) and 38 mV (fold source) at
slow_cold and 97 mV (PMOS cascode) at fast_hot. A reference with less spread than the
constant-gm current would widen them.
