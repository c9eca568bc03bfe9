# Capacitor array OTA2 tops that float

The gain figures below come from the gain bench at typical (`signoff sim
signoff/caparray.toml gain --corner typical`), with the extracted array and the
schematics of the OTA, capswitch, phasegen and bias. Each comparison ran on one
copy of the tree, so that only the array differed between its runs.

## What failed

The first layout that kept x1p and x1n apart from the OTA2 capacitors still
interleaved the TopMetal2 tracks of C3 and C4 in the four middle columns, and
laid the C3 and C4 buses side by side. Its gain bench gave err_pct 0.374 %,
against 0.0039 % with the schematic array. The whole error sat on the first
level, where o2 came out 2.7 mV high at +180 mV.

## Cause

The C3 and C4 tops float at different times. C4 floats through A while C3
samples, and C3 floats through H while C4 samples. In normal operation a floating
top still holds the level of the previous S, but right after power-up it holds
whatever charge it started with. Every coupling from a C3 top to a C4 top, or to
x1, then moves charge onto an island that OTA2 later averages. The layout had
51 fF between the C3 and C4 top nets, and 3.4 fF and 3.8 fF from the C4 tops to
x1p and x1n.

Edited copies of the extracted netlist, simulated on the same tree, showed where
the error came from:

| Netlist | err_pct |
|---|---|
| Extracted | 0.374 % |
| Every coupling replaced by the mean of itself and its p/n mirror | 0.331 % |
| C3 to C4 top couplings removed | 0.128 % |
| Every coupling of a C3 or C4 top removed, except to its own bottom and to ground | 0.014 % |
| Every coupling between signal nets removed | 0.021 % |
| Schematic array | 0.0039 % |

Symmetry alone did not help, so the couplings themselves had to go.

## Fix

Each OTA2 column now carries its two C3 tracks on one side and its two C4 tracks
on the other, with a vss TopMetal2 track over the plate centres between them.
Neighbouring OTA2 columns face each other with the same net or the same
capacitor. A vss TopMetal2 track separates the OTA1 columns from the OTA2
columns, a vss TopMetal1 line separates the C3 buses from the C4 buses, and vss
TopMetal1 lines run between the top plates of neighbouring rows. Every unit of
C3 and C4 lands on a tab, and every capacitor keeps two units on inner tracks
and two on outer ones.

The coupling between the C3 and C4 top nets fell to 6.8 fF, and from x1 to any
OTA2 top to 0.05 fF or less. On the same tree the bench gave 0.012 % with the split
columns, their vss tracks and the bus line, and 0.0009 % once the vss tracks
between the OTA1 and OTA2 columns were added. The row lines came after that and took the C3 to C4
coupling from 9.7 fF to 6.8 fF.

Note that the first conversion after power-down starts from floating C3 and C4
tops in the same way, and the schematic array cannot show it.
