# Phase generator leakage in power-down

In power-down every phase line is low and every complement high, so the output
PMOS of each phase driver and the output NMOS of each complement driver leak with
the full supply across them.

## What failed

With all drivers at L = 0.13 um the `phasegen` bench read 1.05 uA of vdd current in
power-down at fast_hot. At fast_hot the lv PMOS leaks 3.1 nA per um at 0.13 um and
0.72 nA per um at 0.2 um, while the lv NMOS leaks 3.6 nA per um at 0.13 um and more
at longer L (10.8 nA per um at 0.2 um), so only the PMOS side can be helped by length.

## Fix

Every PMOS that is off in power-down in the line drivers and the strobe driver is
0.2 um long and 1.25 to 1.4 times wider, and the PMOS of each RC delay driver shrank
to 0.5 um because only its falling edge is timed. The bench now reads 0.63 uA at
fast_hot. The largest single paths left are the 8 um output NMOS of the complement
drivers (about 17 nA each) and the long output PMOS of the phase drivers (about
19 nA each). A footer NMOS held off in power-down under the complement drivers is
the next step if the macro needs it.
