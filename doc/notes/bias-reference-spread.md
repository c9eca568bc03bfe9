# Bias reference spread across corners

The bias sums two currents into the vbn line. The constant-gm core gives 0.63 of its
typical current at slow_cold and 1.48 times at fast_hot, because its current follows
the mobility and the resistor. A VGS over R loop moves the other way, 1.15 times at
slow_cold and 0.84 times at fast_hot, because the threshold rises in the cold. With
about half of each, the vbp line carries 22.0 uA at typical, 18.3 uA at slow_cold
(0.83) and 26.3 uA at fast_hot (1.19). vbp is a PMOS diode fed from vbn through a
cascoded NMOS copy whose cascode gate is vd of the VGS over R loop, which sits a VGS
above vbn at every corner.

## What failed

With the constant-gm current alone, the levels made from it in rppd resistors spread
with it. With vbnc at 0.22 V typical, the slow_cold run showed only 24 mV between the
sink VDS and its VDSAT. When the vbpc resistor was lengthened by the same amount, the
fast_hot run showed the PMOS cascode margin falling to 71 mV and the gain to 71.6 dB.
The two resistors were set separately, which left margins of 32 mV (sink) and 38 mV
(fold source) at slow_cold and 97 mV (PMOS cascode) at fast_hot, and the OTA at
0.57 of its typical current at slow_cold (`ota-slow-cold-settling.md`).

## Fix

With the summed current, vbnc is 0.23 V at typical, 0.20 V at slow_cold and 0.26 V at
fast_hot, and vbpc is 0.23 V, 0.15 V and 0.30 V below vdd. The ota bench gives these
margins of OTA1:

| Margin | typical | slow_cold | fast_hot |
|---|---|---|---|
| sink | 93 mV | 89 mV | 99 mV |
| fold source | 85 mV | 43 mV | 136 mV |
| PMOS cascode | 200 mV | 245 mV | 157 mV |

Each OTA draws 0.456 mA at typical, 0.350 mA at slow_cold and 0.574 mA at fast_hot,
and the bias draws 0.167 mA at typical.
