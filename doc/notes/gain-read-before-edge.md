# Gain deck read its outputs inside the request kick

The first chained gain deck read each output and summing node 0.5 ns before
the falling edge of the early phase that samples it (`pae`, `phe`, `pse`), as
the single-level deck had done. At typical on the extracted OTA and array
(`signoff sim signoff/leabit.toml gain --corner typical --samples 0` on the
working tree before the fix was committed) the small case with d = +1, which follows the large
d = 0 case, gave an averaged error of -0.957 %, and OTA2's gain taken from its
summing node came out near 61 dB in most cycles, 15 dB under the `ota` bench.

## Cause

A copy of the deck that saved o2, the summing nodes and the phase lines at
every time point showed that from 0.41 ns after the rising clock edge, when
the buffered requests and DAC selects switch, o2 moves by up to 400 uV and the
summing nodes of OTA1 and OTA2 by 120 uV and 220 uV, about 0.7 ns before
`pse` falls at 1.1 ns. The reading 0.5 ns before `pse` fell inside that kick,
so the input that the next cycle was judged against was 211 uV above the
settled o2.

## Fix

The deck reads every value 0.5 ns before the clock edge that ends its phase,
where the outputs are settled (o2 moved 41 uV in the last 7 ns of S at
typical). What the kick leaves on the capacitors now shows in the next
cycle's error, which is where the converter meets it. The same case then gave
+0.048 % and OTA2's gain read 90 dB (the deck of commit 1c95c0a), and the in-situ gains of the large cases
came to 74.6 to 77.1 dB, beside the 76.8 dB of the `ota` bench at typical.
