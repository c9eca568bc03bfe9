# Gain bench measures

The gain bench reads Va 0.5 ns before each falling edge of `pae` and o2 0.5 ns
before each falling edge of `pse`. Those edges are the instants at which C3 and the
next cycle's C1 and C2 take their charge.

## What failed

The first typical run printed no figures. The control-section `meas` did not
accept the differential form `v(o1p,o1n)`, and the second fall of `pse` lay past
the end of the transient. Every measure is preset to -999, so the bench withheld
its figures instead of computing on stale values.

Once the phase generator edges sharpened to about 100 ps, the value read at the
50 % crossing of `pae` was 0.36075 V while o1 had settled at 0.35974 V just before
the edge. The edge kicks o1 by about 1 mV after C3 has already been isolated, so
the kick is not part of the residue. Read at the crossing, err_a_pct came out at
0.210 % instead of 0.073 %.

## Fix

The bench forms the differences as vectors (`o1d`, `o2d`), runs 5 ns past the last
clock edge, finds each edge first and reads the outputs 0.5 ns before it.
