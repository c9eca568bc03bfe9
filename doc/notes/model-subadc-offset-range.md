# Model thresholds on mismatch samples

The model took its comparator thresholds from the `subadc` bench (`tb/subadc.sp`).
That bench times each decision with the input stepping from 5 mV inside to 5 mV
beyond the nominal threshold, and finds the thresholds with ramps from 73 mV to
127 mV. On a mismatch sample whose comparator offset moves a threshold by more
than 5 mV, a decision test sees no flip, the bench prints "a decision, a flip or
a current was not found", and the parameter run of `convert` or `model` stops.
So a sample never reached the model. Samples 4 and 5 below are such samples.

The model now reads its thresholds from a deck of its own, `model/subadc.sp`. It
ramps the input at 0.6 V of common mode from 42 mV below to 42 mV above each
nominal threshold in 2 mV steps, one strobe a step, and reports a threshold only
when the first rising flip falls inside its ramp after the first strobe. Each
threshold is the mean of the inputs at the strobe that flipped the latch and the
strobe before it. The deck measures nothing else, and the `subadc` bench keeps its
rows `comparator_decision` and `subadc_threshold`.

Figures from `signoff sim signoff/leabit.toml model --corner typical --samples 5`
(schematic sub-ADC):

| Run | thr_hi_mv | thr_lo_mv |
|---|---|---|
| nominal | 100.02 | -99.98 |
| sample 1 | 98.02 | -97.98 |
| sample 2 | 96.02 | -99.98 |
| sample 3 | 98.02 | -103.98 |
| sample 4 | 104.02 | -107.98 |
| sample 5 | 106.02 | -101.98 |

The bench gave 99.00 mV and -99.00 mV on the nominal run. Both decks resolve 2 mV,
so the two agree within their steps. The deck runs 860 ns against the bench's
1970 ns and took 37 s of CPU at typical against 101 s for the bench. A step limit
of 0.1 ns in place of 0.5 ns gave the same thresholds to 0.1 uV in 44 s.
