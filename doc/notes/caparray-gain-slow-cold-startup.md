# Gain bench at slow_cold right after power-up

The figures below come from `signoff sim signoff/caparray.toml gain --corner
slow_cold`, with the schematics of the OTA, capswitch, phasegen and bias of
commit 16f093f. Each pair of runs differs only in the array, extracted from
layout/caparray.tcl or taken from cells/caparray.sp.

## What failed

The gain row missed at slow_cold with either array, at 0.330 % with the
extracted array and 0.284 % with the schematic one. Typical and fast_hot met it.
The error sat on the first level, where Va came out 1.8 mV low at +180 mV, while
at -180 mV it was 0.3 mV off.

## Cause

The bench ramps the supplies from zero in 20 ns and starts the clock at 5 ns,
so the first A begins 138 ns after power-up. At slow_cold the bias and the OTAs
take longer than that to settle (the specification allows 250 ns for the bias).
Starting the clock 300 ns later removes the error, which places it in the
start-up rather than in the gain of the stage. The macro itself tracks for a
wake count of 10 clocks before its first conversion.

## Fix

The bench is left as it is here. With the clock
started at 305 ns instead of 5 ns (`.param tstart=305n` in tb/gain.inc), the
same runs gave 0.0258 % with the extracted array and 0.0050 % with the
schematic one.
