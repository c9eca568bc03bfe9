# Feedback switch resistance

The switch from the bottom of C1p to o1p closes in phase A and carries the
feedback of OTA1, so its resistance adds a pole to that loop. It is a
transmission gate of three 10 um NMOS fingers and three 10 um PMOS fingers.
`tb/ron.sp` forces 1 mV across it and sweeps its level from 0.3 V to 0.9 V.
The figures below come from `signoff sim signoff/leabit.toml ron --corner C`
on the schematic (`make ron CORNER=C`).

| Level (V) | slow_cold (kohm) | typical (kohm) | fast_hot (kohm) |
|---|---|---|---|
| 0.3 | 0.051 | 0.036 | 0.031 |
| 0.4 | 0.094 | 0.051 | 0.039 |
| 0.5 | 0.250 | 0.084 | 0.049 |
| 0.6 | 1.143 | 0.150 | 0.065 |
| 0.7 | 0.486 | 0.208 | 0.086 |
| 0.8 | 0.222 | 0.163 | 0.101 |
| 0.9 | 0.139 | 0.118 | 0.093 |

The peak over the 0.4 V to 0.8 V swing times 1 pF is 1.17 ns at slow_cold,
0.21 ns at typical and 0.10 ns at fast_hot, against the 2 ns that the stage
allows. At slow_cold both devices are weakest near mid-rail, where the
resistance peaks.
