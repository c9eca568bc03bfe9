# OTA settling at slow_cold

A switched-capacitor run of OTA1 alone (gain of two, phase A of one clock, C3 as load
through a 10 um switch, input of 180 mV) settled to a gain of 1.9997 within 23 ns of
the rise of phase A at typical. At slow_cold the gain was 1.9968 after 26.5 ns and
1.9983 after 30.5 ns, short of the 2^-11 target. The constant-gm bias gave the OTA
only 0.57 times its typical current at slow_cold, so the output branch slewed at
about 40 uA.

## What failed

Once the output common mode was brought to VCM (`ota-init-preset.md`), the slow_cold
gain run got worse, from 0.386 % to 0.788 % (err_a_pct 0.434 %). At 0.6 V the
transmission gates are at their weakest at slow_cold, and C3 hangs on o1 through
its bottom and top switches. The loop gain of OTA1 in the ota bench shows the
resulting doublet at slow_cold, with the phase rising to -78 deg between 20 MHz and
70 MHz. The doublet is gone when C3 is removed from that bench, and at typical the
phase stays near -90 deg. A stand-alone run of OTA1 showed one slow exponential of
about 5 ns in the settling, at both 40 mV and 360 mV of output, so the cause is
small-signal.

## Fix

The bias now sums a constant-gm current and a VGS over R current
(`bias-reference-spread.md`). At slow_cold the OTA draws 0.350 mA instead of
0.266 mA, the loop crossover of OTA1 rose from 75 MHz to 119 MHz, and the slow_cold
gain run gives 0.322 % with err_a_pct of 0.116 %. With the phase generator of the
earlier runs the same cells give 0.277 %.

Most of the remaining error lay outside phase A, in phases H and S, where C4
samples o1 and C1 and C2 sample o2 (then through 10 um switches) at the same weak
point of the gates. A stand-alone run of OTA1 with 30 um C3 switches cut its
slow_cold settling error by about a third. The sampling and DAC switches were then
widened (see `capswitch-sampling-switches.md`), and the slow_cold gain run gave
err_pct = 0.084 % with err_a_pct = 0.045 %. The stand-in switches of `tb/ota.sp`
follow the new sizes.
