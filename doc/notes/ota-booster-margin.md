# OTA booster and phase margin

With the boosters in place, OTA2 (feedback factor 0.8) showed a phase margin of 65 deg
at typical and 61 deg at slow_cold and fast_hot. Holding the PMOS cascode gates at
their DC level raised the margin to 82 deg, so the PMOS booster was the cause. Its
input followers ran at 10 uA with a gm/Id near 8, which put a pole near 130 MHz
inside the booster loop, and the 50/0.5 um cascode gate loaded the booster output.

The followers now run at 23 uA (4/2 um), the booster pair is 10/0.5 um, the booster
tail carries 34 uA and the PMOS cascode is 40/0.4 um. The margin of OTA2 was then
74 deg at typical and 69 deg at fast_hot. With the summed reference it is 71 deg at
typical, 69 deg at slow_cold and 67 deg at fast_hot.
