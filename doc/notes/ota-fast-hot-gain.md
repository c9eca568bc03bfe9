# OTA gain at fast_hot

The first ota run with the constant-gm bias instead of ideal currents gave 58.9 dB
at fast_hot. Each fold source carried 365 uA instead of about 180 uA, and the PMOS
cascode sat in triode. Two causes added up. The NMOS mirror that fed the vbp diode
had a VDS of 0.8 V against 0.3 V on the core diode, and its output conductance raised
the copied current. The constant-gm current itself is 1.5 times its typical value at
fast_hot, which also moved vbpc 0.43 V below vdd.

The fix has four parts. The core PMOS diode is now the vbp line, at the density of
the fold sources. The mirrors that feed vbn, vbnc and vcmfb are cascoded. The tail,
fold sources and sinks were scaled down by 0.8. The input pair moved to L = 0.5 um
and the booster mirrors to L = 4 um. The fast_hot run then gave 72.7 dB.

The summed reference (`bias-reference-spread.md`) lowered the fast_hot current to
1.19 times its typical value, and each OTA now draws 0.574 mA there instead of
0.72 mA. vbp is again a diode fed by an NMOS copy, but the copy is cascoded from vd of
the VGS over R loop, which keeps its VDS within 65 mV of the vbn diode at every
corner. The fast_hot run now gives 76.4 dB.
