# OTA settling at slow_cold

A switched-capacitor run of OTA1 alone (gain of two, phase A of one clock, C3 as load
through a 10 um switch, input of 180 mV) settled to a gain of 1.9997 within 23 ns of
the rise of phase A at typical. At slow_cold the gain was 1.9968 after 26.5 ns and
1.9983 after 30.5 ns, short of the 2^-11 target. The constant-gm bias gives the OTA
only 0.57 times its typical current at slow_cold, so the output branch slews at about
40 uA. The loop gain in the ota bench also shows a doublet between 30 MHz and 100 MHz
at slow_cold, where C3 is cut off by its switch, and it slows the last part of the
step. This is open. More current at slow_cold, from a reference with less spread, is
the likely fix.
