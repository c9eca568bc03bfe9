# Bias leakage in power-down

The same fast_hot power-down transient showed 0.72 uA in the bias. Most of it was the
core NMOS xq2 (40/1 um), whose drain was the vbp line and is held at vdd by its clamp. An NMOS
switch now opens the source path of the core resistor in power-down, and the bias
drew 0.14 uA at fast_hot. With the VGS over R loop and the VCM divider of the replica
added, the bias bench reads 0.22 uA at fast_hot.
