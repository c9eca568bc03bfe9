# Output preset during init

While `init` is high, cmc is held on vcmfb and both outputs are tied to vcm, so the
sense capacitors store the difference that the CMFB keeps afterwards. The OTA is in
unity-gain reset at the same time and sets its own output common mode. Any difference
between the sink current at vcmfb and the current that the OTA needs flows through
the output preset switches.

## What failed

With the refresh preset in place, the slow_cold gain run still held both OTA outputs
at a common mode of 0.727 V during `init` and 0.751 V after it, and o1p rose to
0.92 V in phase A. At slow_cold the sinks need cmc about 20 mV above vcmfb, and their
high gm/Id turns that into tens of microamps. The 2 um output switches could not sink
it, so the sense capacitors stored 0.73 V instead of VCM.

An operating point of the gain deck at slow_cold, with everything else unchanged,
gives these output levels during `init`:

| Output switch | slow_cold |
|---|---|
| 2 um | 0.727 V |
| 10 um | 0.653 V |
| 30 um | 0.624 V |

## Fix

The output switches are 10 um, and the vcmfb replica in the bias now tracks the sink
gate (`bias-cmfb-replica.md`). During `init` the outputs now sit at 0.599 V at
typical, 0.621 V at slow_cold and 0.596 V at fast_hot, and in the first conversion
cycle the output common mode stays between 0.58 V and 0.63 V at every corner.
