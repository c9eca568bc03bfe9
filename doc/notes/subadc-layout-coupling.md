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
rows, so sp and sn end before the clock lines begin. The extraction gives no
coupling from sp or sn to clk, strobe or the latch nodes above 0.1 fF.
