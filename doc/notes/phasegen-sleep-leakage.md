# Phase generator leakage in power-down

In power-down every phase line is low and every complement high, and every gate inside
the phase generator holds a fixed level.

## What failed

With all drivers at L = 0.13 um the `phasegen` bench read 1.05 uA of vdd current in
power-down at fast_hot. Every PMOS that is off in power-down in the line drivers then
went to 0.2 um and 1.25 to 1.4 times wider, which gave 0.63 uA, a third of the 2 uA
limit of the whole macro.

An operating point in power-down at fast_hot, read device by device, put 250 nA in the
main line drivers, 155 nA in the slice gates, 99 nA in the early drivers and 71 nA in
the idle flags. Longer channels help only the PMOS. At fast_hot the lv PMOS leaks 3.1
nA per um at 0.13 um and 0.38 nA per um at 0.3 um, while the lv NMOS leaks 3.6 nA per
um at 0.13 um and 25 nA per um at 0.5 um.

## Fix

Every gate whose output is low in power-down takes its PMOS source from a gated rail
`vddg`, and every gate whose output is high takes its NMOS source from `vssg`. A
64/0.3 um header and a stacked pair of 16/0.13 um footers feed the rails and are off
in power-down. Two small clamps then tie `vddg` to vss and `vssg` to vdd, so the gated
devices have no voltage across them and the rails settle at once instead of drifting
for microseconds. The edges that open switches (falling phases and rising
complements), the idle flags and the end of the strobe stay on the plain rails. The
main drivers are also sized for their own lines instead of 0.6 pF each.

The bench now reads 0.098 uA at fast_hot. The operating point gives 86 nA, of which 26
nA is the header, 9 nA the footer pair, 9 nA the strobe delay and no more than 3 nA
any other gate. On release the first track phase rises 2.4 ns after the pd request
falls at slow_cold.
