# Switch resistance at slow_cold

Every switch in a feedback path of the residue stage is a transmission gate of a
30 um NMOS and a 30 um PMOS, each in three 10 um fingers. Its resistance peaks near
0.6 V, where both devices are weakest, and you can read the curve from `tb/ron.sp`,
which closes the C1p bottom switch on phase A and sweeps its level.

## What failed

The first sweep at slow_cold used 10 um devices drawn as two 5 um fingers and
gave a peak of 4.6 kohm at 0.6 V, well above the 3.3 kohm expected for a 10 um
gate. A finger scan at 0.6 V and slow_cold with 20 um of total width showed why:

| Finger width | NMOS | PMOS |
|---|---|---|
| 20 um | 1.8 kohm | 34 kohm |
| 10 um | 3.0 kohm | 4.1 kohm |
| 5 um | 5.2 kohm | 4.1 kohm |
| 1 um | 15 kohm | 4.6 kohm |

In the slow models the NMOS conducts best on wide fingers, and the PMOS
loses most of its conduction above 10 um a finger.

## Fix

Every switch is drawn with 10 um fingers, which is close to the best point of
both devices. The feedback switches went to three fingers a side, which gives a
peak of 1.17 kohm (1.17 ns with 1 pF) at slow_cold against the limit of 2 ns.
Keep the fingers at 10 um if you resize a switch, because a 20 um PMOS finger
adds gate load without adding conduction.
