# Phase gap over the corners

The non-overlap gap must stay between 1.5 ns and 3 ns at every corner, so the gap
path can vary by at most a factor of two from fast_hot to slow_cold.

## What failed

The first working phase generator sensed each phase line with a small inverter
that drove an rppd and cap_cmim delay, and NOR3 and NOR4 gates collected the idle
flags into a NAND3 request gate, followed by five gates to the line. Retuned to
2.10 ns at typical, the `phasegen` bench gave 2.94 ns to 3.11 ns at slow_cold and
1.60 ns to 1.65 ns at fast_hot. An edge-by-edge breakdown showed that the RC stage
with its sense inverter took 1.91 ns at slow_cold and 1.13 ns at fast_hot, a ratio
of 1.69, although a single rppd and cap_cmim step moves by only 1.26x between the
two corners. The sense inverter is slow at slow_cold because both of its devices have
little overdrive near its threshold. The NOR3 with three series PMOS took 0.30 ns at
slow_cold against 0.07 ns at fast_hot.

## Fix

The resistor now hangs directly on the driven phase line, a wide first inverter
senses the RC node, and the idle flags go into one five-high NMOS stack per phase
(unused inputs tied to vdd). The line driver has two stages after a NAND2. The gap
was then 2.09 ns to 2.12 ns at typical, 2.71 ns to 2.76 ns at slow_cold and 1.67 ns
to 1.70 ns at fast_hot. The rppd length in `pg_idle` sets the gap. The gated rails of
the leakage fix later moved these figures, and the note on the phase gap after rail
gating gives the current ones.
