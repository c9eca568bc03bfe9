# OTA leakage in power-down

A power-down transient at fast_hot showed 1.9 uA into each OTA. The PMOS cascode gates
were clamped to vdd in power-down, and that node is also the drain of a booster pair
and of its NMOS mirror. The clamp fed current through the pair into the mirror diode
and through the mirror output to vss. The clamp was removed, because with vbp at vdd
the fold sources are off and the cascode cannot conduct. Each OTA now leaks about
0.25 uA at fast_hot.
