# Sub-ADC threshold shift from wiring coupling

The drawn sub-ADC wires every net that leaves its row on a vertical Metal4 trunk.
The preamplifier outputs (yhp, yhn, ylp, yln) sit on 50 kohm loads, so a few fF
from a node that swings on every strobe moves them far enough to shift a
threshold. The figures below come from the `subadc` bench on the extracted
sub-ADC (`signoff sim signoff/subadc.toml subadc`) and from the coupling
capacitors of `build/extracted/subadc.spice`.

## What failed

In the first drawing (commit d874794) the rppd row with the preamplifier loads
stood above all the transistor rows and the tap capacitors above it, and trunks
stood 0.6 um apart. The preamplifier outputs then ran from the bottom row to the
top of the cell beside the latch trunks. The extraction gave 16.4 fF from each
of yhp and yhn to the h latch node la, and 16.4 fF from yhn to lb. At typical the
upper threshold came out at +115.0 mV against +99.0 mV on the schematic
(th_error_mv of 17.0 mV), and one decision at 5 mV of overdrive never came, so
t_decide_ns read 411.6 ns. At slow_cold a decision was not found at all.

The second drawing put the resistors and capacitors at the bottom, with the load
ends and the ladder taps facing the preamplifiers, and set the trunks 1.2 um
apart. The preamplifier outputs lost their coupling to the latch, but the mux
outputs still ran beside the clock trunk (3.4 fF from sn to clk, none from sp).
At slow_cold both thresholds moved the same way, to +123.0 mV and -87.0 mV
(th_error_mv of 25.0 mV), which points at the inputs rather than the ladder,
and the typical run again missed a decision.

## Fix

The input mux rows now sit right above the preamplifier inputs, below the latch
rows, so sp and sn end before the clock lines begin, and the extraction gives
them no coupling to clk, strobe or a latch node. That alone (a drawing that was
not committed) left the thresholds at +121.0 mV and -105.0 mV at typical
(th_error_mv of 23.0 mV), because each latch pair, its reset devices and its
gates still spread over five rows, so the la, lb, da and db trunks ran beside
each other and beside clk (4.4 fF from lb to each of da and db in the h latch,
against 0.3 fF and 1.5 fF from la).

The reset devices now stand at both ends of the latch pairs they serve, so
every latch node stays within two rows, and the ladder switches stand next to
the ladder. This gave +105.0 mV and -103.0 mV at typical and +101.0 mV and
-99.0 mV at slow_cold, with la still coupled 2.0 fF to clk against 0.8 fF from
lb. The clock track of each row now lies nearest the devices with two empty
tracks above it, which removed that difference and gave +97.0 mV and -105.0 mV
at typical, +99.0 mV and -97.0 mV at slow_cold and +97.0 mV and -107.0 mV at
fast_hot (commit 9a452a4). The extraction still gave yhn 1.7 fF to db against
1.4 fF from yhp to da (2.5 fF against 2.0 fF in the l comparator), and both
thresholds sat low by about the same amount. Sorted by name, the drain track of
db lay a pitch above that of da in the latch input row. With the output and
drain pairs swapped in the input rows that coupling is balanced, and the
`subadc` bench gives (extracted):

| Corner | Upper threshold | Lower threshold | th_error_mv | t_decide_ns |
|---|---|---|---|---|
| typical | +103.0 mV | -99.0 mV | 5.0 | 12.3 |
| slow_cold | +101.0 mV | -95.0 mV | 7.0 | 15.8 |
| fast_hot | +105.0 mV | -99.0 mV | 7.0 | 410.9 |

The schematic gives +99.0 mV and -99.0 mV at typical. Every threshold error is
within the 25 mV of `subadc_threshold`. The bench times each decision at 5 mV
beyond the nominal thresholds, so a threshold that has moved by about 5 mV puts
one of those decisions on the wrong side, and `t_decide_ns` then reads the time
to a later edge. The waveforms were not examined, so this cause is inferred
from the thresholds. The extracted sub-ADC misses `comparator_decision` at every
corner, and that stays open.

What remains in the extraction is a difference between the two outputs of each
preamplifier, 7.4 fF from yhn to vss against 5.5 fF from yhp (7.3 fF against
5.8 fF in the l comparator), whose source was not found. It did not move when
the output tracks of the resistor row were swapped as well. At typical and
fast_hot the offset of the h comparator exceeds that of the l comparator by
4 mV to 6 mV in the last two drawings alike, which points at a difference
between the two comparators that was not found either.
