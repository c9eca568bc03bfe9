# Sub-ADC decision time on the drawn sub-ADC

## What failed

On the extracted sub-ADC, `signoff sim signoff/subadc.toml subadc --corner
typical --samples 0` gave `t_decide_ns` of 12.26 ns against at most 3 ns
(0.61 ns on the schematic), 15.81 ns at slow_cold and 410.9 ns at fast_hot.

## Cause

The bench timed each decision at 5 mV beyond the nominal thresholds of
+-100 mV, and the drawn comparators sit up to 5 mV off them (+103.0 mV and
-99.0 mV at 0.6 V of common mode at typical), so a decision could go the wrong
way. The bench now finds the thresholds with its ramps first and then reruns
the decision slots 5 mV either side of the thresholds found (a second
transient of 245 ns after `alterparam`). Because the ramps step 2 mV a strobe,
the overdrive is 5 mV within 1 mV.

That did not change the figure. A copy of the bench that printed each
decision, on the same extraction at typical (commit of the merged sub-ADC with
the bench change, 198 s of CPU for the bench), gave:

| Slot | Input | Decision (ns) |
|---|---|---|
| 1 to 4 | vin, about each threshold | 2.00, 2.36, 1.65, 1.89 |
| 5 | o1, first strobe after the mux turns to o1 | 12.31 |
| 6 to 9 | o1, about each threshold | 2.00, 2.36, 1.65, 1.89 |

Every decision takes three times the schematic's time, and the first decision
on o1, 5.8 ns after ph turns the mux, still sees the input of the slot before
and goes the wrong way, so the bench reads the next strobe. The drawn wiring
on the mux outputs, the latch nodes and the internal clock line loads what the
schematic left bare. The cause was not split further.

At slow_cold, in the `subadc` bench of the CI run of commit 91f1888 (merged
extraction), dl did not fall back when the input stood 5 mV below the lower
threshold that the rising ramp had found, on the input and on o1 alike, so
the measure of that edge found nothing and stopped every figure of the run,
the thresholds included. The bench now measures an edge only if the output
stands on the other side at the slot start and reaches the new side later,
and prints which slot's decision it did not see. On the same netlist at
slow_cold (`signoff sim signoff/leabit.toml subadc`, 165 s of CPU) it then
printed every threshold (worst error 7.0 mV) and no decision time.

## Fix

Not fixed. The row `comparator_decision` stands unmet in `signoff/pending`.
