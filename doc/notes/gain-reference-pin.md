# Gain bench stops on the reference pin

Once the gain bench simulated the extracted OTA, the run at slow_cold stopped
at 542 ns, where the second level starts to track, with "Timestep too small ...
trouble with node vrefp". In the gain bench every DAC select is low, so vrefp
reaches only the junctions and overlaps of the eight open DAC switches, a few
femtofarads behind the 50 ohm source: a time constant near 1 ps beside phases of
100 ps edges. Whether a run got through depended on small things. With
`.tran 1n` the merged OTA stopped and Magic's netlist of one device a finger
passed (0.227 %); with `.tran 0.5n` it was the other way round (0.116 % with the
merged OTA). `.option rshunt=1e12` let the merged OTA pass at 1n (0.126 %) and
stopped the other netlist at 19 ns. None of these was a fix.

A reference pin of the macro is never a bare node: its wiring, the pad's ESD and
the package hold about 1 pF. The bench now puts 1 pF on vrefp, vrefn and vcm,
beside their 50 ohm sources. With the merged extracted OTA and `.tran 1n`, the
`gain` bench then ran at every corner (`signoff sim signoff/leabit.toml gain
--corner C --samples 0`, each with the low-supply case): 0.0034 % at typical,
0.126 % at slow_cold and 0.048 % at fast_hot, and 0.009 % at fast_hot with vdd and
dvdd at 1.14 V. The macro benches (convert, wake, sleep) keep bare reference pins; none of
their runs has stopped on this node.

## Decoupling in the stage

Putting the pin capacitance in the gain bench only left the benches unlike:
the gain bench and the model's noise deck saw 1 pF on each reference pin, the
macro benches saw bare pins, and a real pin would have whatever the package
gives. The 1 pF is now part of the residue stage (`cells/residue.sp`), a 25 um
by 25 um MIM capacitor from each of vrefp, vrefn and vcm to vss, so that the
DAC switches draw their charge from it whatever drives the pin, and no bench
adds pin capacitance.

With the extracted OTA and array and trtol at 1, the runs on the stage with its
decoupling gave the codes and figures of the CI run of commit 8410897 with bare
pins, where that run has them:

| Run | Result | CPU (s) |
|---|---|---|
| `gain` at typical and slow_cold, each with its low-supply case | 0.0785 % and 0.0193 % | 174 and 176, each for both cases |
| `convert` at typical | codes 1, 511, 640 and 1022, 0.50 LSB, 1.6225 mW, model agreement 0 | 1957, of which 1857 in the burst |
| `convert` at slow_cold | codes 1, 511, 640 and 1022, 0.50 LSB, 1.1777 mW, model agreement 0 | 2076, of which 1911 in the burst |
| `wake` at typical, slow_cold and fast_hot | code 972, 1.1662 us, 0.30 LSB at each | 415, 574 and 393 |
| `sleep` at typical, slow_cold and fast_hot | 0.043, 0.014 and 1.147 uA, clock stopped 0.057, 0.026 and 1.240 uA | 98, 97 and 99 |

The earlier stop of the typical burst with 1 pF on its pins came with trtol at 7
(`doc/notes/convert-slow-cold-timestep.md`).

A copy of the typical burst deck with 2 nH in series with each 50 ohm reference
source, kept outside the repository, gave the same codes (1, 511, 640 and 1022),
1.6226 mW and 2.432 uA from vrefp in 2010 s of CPU. With the stage's 1 pF the
source's 2 nH resonates at 3.6 GHz with a Q of about 0.9 against the 50 ohm, so
a kick rings out within a nanosecond.
