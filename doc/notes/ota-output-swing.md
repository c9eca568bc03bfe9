# OTA gain over the output swing

Each cascode of the OTA has a gain-boost amplifier that holds the cascode source
on a bias line. The NMOS boosters hold the sink drains (sp, sn) on vbnc, and the
PMOS boosters hold the fold nodes (fp, fn) on vbpc through the follower pairs. These
two lines therefore decide how the supply is shared between the sink and its
cascode and between the fold source and its cascode. At 1.14 V with one output at
0.8 V, the fold source and the PMOS cascode share only 0.34 V.

## What failed

The `ota` bench measured the gain at zero output only. With 0.4 V of differential
output held by the test sources, a copy of the bench on the first cut gave these
gains for OTA1 (schematic):

| Corner | 0 V | +-0.4 V |
|---|---|---|
| typical | 77.4 dB | 72.2 dB |
| fast_hot (1.26 V) | 76.4 dB | 66.6 dB |
| ff, 1.14 V, 85 C | 73.7 dB | 48.5 dB |

vbpc was a fixed drop across an rppd resistor below vdd, 0.27 V at ff and 1.14 V.
With outp at 0.8 V the PMOS cascode kept 55 mV of VSD and was 145 mV into triode
(VDS minus the model's vdss). At ss, 1.14 V and -40 C with bcs passives the same
drop shrank, and the fold source kept only 34 mV over its VDSAT at zero output.

The budget at ff, 1.14 V and 85 C is tight. The fold source VDSAT is 187 mV, set by
the density of the vbp line, and a PMOS cascode in weak inversion cannot go below
about 140 mV, so the two margins together have only about 14 mV. The NMOS side has
0.4 V for the sink and its cascode and about 100 mV to spare.

## Fix

Both lines now come from self-cascode replicas in the bias. A device held in triode
under a much wider device on the same gate has a VDS that grows with its inversion
level as a VDSAT does, so the replica follows the OTA device over process,
temperature and the passive corners. xpca (fold source L) sets vbpc and xnca (sink
L) sets vbnc. With xpcb at L = 0.3 um the fold margin ran from 1 mV at ss and
-40 C to 23 mV at ff and 85 C. At L = 2 um it stays between 7 mV and 17 mV at
1.14 V, which leaves the most for the PMOS cascode at the hot corner.

The PMOS cascodes are now 120/0.3 um instead of 40/0.4 um. They run in weak
inversion, and their VDSAT at ff and 85 C fell from 176 mV to 145 mV. Wider
cascodes gained little: 160/0.4 um gave 72.1 dB at the ff, 1.14 V crossing but cost
20 % of the loop crossover, against 12 % for 120/0.3 um.

The bench now prints `a0_db` for each OTA at 0 V, +0.4 V and -0.4 V of output, so
the `ota_gain` row judges all six.

## Results

Margins are VDS minus vdss of the worst device of each kind over the three output
levels, from a copy of the `ota` deck with device probes (schematic, run folder
`/work/runs/ota/m2.*`):

| Corner | sink | NMOS cascode | fold source | PMOS cascode |
|---|---|---|---|---|
| typical | 26 mV | 125 mV | 15 mV | 102 mV |
| slow_cold | 25 mV | 180 mV | 9 mV | 104 mV |
| fast_hot | 31 mV | 75 mV | 23 mV | 105 mV |
| ff, 1.14 V, 85 C, bcs | 30 mV | 77 mV | 15 mV | -4 mV |
| ff, 1.14 V, 85 C, wcs | 25 mV | 89 mV | 17 mV | 9 mV |
| ss, 1.14 V, -40 C, bcs | 28 mV | 172 mV | 7 mV | 95 mV |

Gains of OTA1 and OTA2 from `signoff sim signoff/leabit.toml ota` (schematic)
and `signoff run signoff/ota.toml` or `signoff sim signoff/ota.toml ota` (drawn
OTA, extracted). The crossings with other passive corners were run from a
configuration outside `signoff/` that includes these two and adds the corners.

| Corner | schematic 0 V | schematic +-0.4 V | extracted 0 V | extracted +-0.4 V |
|---|---|---|---|---|
| typical | 78.7 / 78.6 dB | 77.4 / 77.3 dB | 78.7 / 78.6 dB | 77.4 / 77.3 dB |
| slow_cold | 79.3 / 79.3 dB | 77.8 / 77.8 dB | 79.3 / 79.3 dB | 77.8 / 77.8 dB |
| fast_hot | 77.5 / 77.3 dB | 76.2 / 75.9 dB | 77.5 / 77.3 dB | 76.2 / 75.9 dB |
| ff, 1.14 V, 85 C, bcs | 76.2 / 76.1 dB | 71.3 / 71.2 dB | 76.3 / 76.1 dB | 71.3 / 71.2 dB |
| ff, 1.14 V, 85 C, wcs | 78.2 / 78.0 dB | 74.2 / 74.0 dB | 78.2 / 78.0 dB | 74.2 / 74.0 dB |
| ss, 1.14 V, -40 C, bcs | 77.7 / 77.7 dB | 76.1 / 76.0 dB | 77.7 / 77.7 dB | 76.1 / 76.0 dB |

Every corner meets the 72 dB target but the ff, 1.14 V, 85 C crossing with bcs
passives, which gives 71.2 dB at 0.4 V of output and misses the target by 0.8 dB.
It meets the 66 dB row. Closing it needs fold sources at a lower density, which
means a wider vbp diode in the bias and wider fold sources for the same current.

The crossover of the differential loop fell with the wider cascodes and then with
the drawn wiring. At typical it was 70.9 / 84.7 MHz on the first cut, and is now
63.4 / 75.1 MHz on the schematic and 57.3 / 69.4 MHz extracted. The phase margin
stayed above 71 deg at every corner. The `gain` bench, which shows whether the
settling still fits, was not run here.
