# OTA gain boosting

With both cascode gates held at fixed voltages, the folded cascode gave 48 dB at
typical, because the lv NMOS cascode and sink have an intrinsic gain near 20 at the
low VDS that a 1.2 V stack leaves. Both cascodes therefore carry a gain-boost
amplifier.

The first PMOS-side booster was an NMOS pair whose output drove the PMOS cascode gate
through a source follower, and the typical run gave 67.6 dB. An NMOS pair cannot
drive that gate directly, because the gate sits near 0.4 V and the pair sources near
0.6 V. The followers were moved in front of a PMOS pair, so the fold node and vbpc
are both shifted down by about 0.5 V and the booster output drives the cascode gate
directly. The typical gain rose to 71 dB.

The booster gain was then limited by its NMOS current mirror, whose gm/gds is near 30
at L = 1 um. With the mirrors at L = 4 um and the NMOS-side pair at L = 1 um, the OTA
reaches 75.8 dB at typical.
