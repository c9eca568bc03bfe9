# Sampling switches at slow_cold

Several switches of the residue stage sit near 0.6 V, where a transmission gate is
weakest at slow_cold. They are the top switches of C3 and C4 and the OTA2 reset
(both on x2), the vcm switches of the DAC, and the switches that pass o1 and o2
while those outputs slew through mid-rail. One 10 um finger on each side has
3.4 kohm there, and two, three and five fingers have 1.7, 1.14 and 0.68 kohm.

## What failed

The slow_cold gain run gave err_pct = 0.324 % with err_a_pct = 0.116 %. A copy of
the gain deck that also read Vh, x2 and the C3 and C4 plates showed that o2 settled
0.19 % below the mean of Va and Vh. In S it was still rising 10 ns after ps rose
(0.3578 V at 10 ns and 0.3590 V at 20 ns for the +180 mV level), because OTA2
drove C1 and C2 through 10 um gates of 3.4 kohm each.

With the o2 switches of C1 and C2 at 30 um, the bottoms of C3 and C4 at 30 um and
their top switches at 20 um, the slow_cold run gave 0.177 %, and o2 settled within
0.05 % of the mean of Va and Vh. Phase A was then the larger part. err_a_pct was
still 0.101 %, and o1 moved by 0.25 mV in the last 3 ns before pae fell. The vcm
switches of the DAC hold the bottom of C2 in A and of C1 in H inside the loop of
OTA1, and they were 10 um gates at 0.6 V. Note that the gain bench forces d = 0,
so these switches are closed in every A and H of the run.

## Fix

The vcm switches of the DAC went to 30 um, with their select gates scaled up to
drive them, and the OTA2 reset went to 50 um because it is in series with C3 and
C4 while they sample. In A, o1 now moves by 0.05 mV or less in the last 3 ns. The reference
switches of the DAC stay at 10 um, since at 0.8 V and 0.4 V they have 0.67 kohm and
0.28 kohm at slow_cold.

| Switch | Before | Now |
|---|---|---|
| o2 onto C1 and C2 (ps) | 10 um | 30 um |
| o1 onto the bottoms of C3 and C4 (pa, ph) | 20 um | 30 um |
| x2 onto the tops of C3 and C4 (pae, phe) | 10 um | 20 um |
| OTA2 reset (pr2) | 30 um | 50 um |
| vcm onto C2 in A and C1 in H | 10 um | 30 um |

The gain bench (`signoff sim signoff/leabit.toml gain --corner C --samples 0`)
gives these figures:

| Corner | err_pct | err_a_pct | offset_mv |
|---|---|---|---|
| typical | 0.097 | 0.021 | 0.054 |
| slow_cold | 0.084 | 0.045 | 0.008 |
| fast_hot | 0.069 | 0.032 | 0.065 |

Before the change typical gave 0.085 % and fast_hot 0.079 %. These runs do not
show how much of the rise at typical comes from the wider top switches
(`capswitch-top-switch-injection.md`).

## Phase line loads

The gate load that the switch network puts on each phase line grew as below. It was
read at typical from the charge that each line draws over a full swing with every
switch terminal held at 0.6 V, which is the largest case. The wires, the sub-ADC
mux and the OTA refresh switches come on top.

| Line | Before (fF) | Now (fF) |
|---|---|---|
| pa, ph | 125 | 151 |
| pab, phb | 98 | 116 |
| pae, phe | 26 | 45 |
| paeb, pheb | 22 | 40 |
| ps | 304 | 377 |
| psb | 275 | 347 |
| pr2 | 63 | 100 |
| pr2b | 58 | 94 |

The track lines and pse are unchanged at 63 fF or less.
