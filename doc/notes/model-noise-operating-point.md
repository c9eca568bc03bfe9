# Operating point of the noise deck

`model/noise.sp` found no operating point on mismatch samples 1 and 5 of the
typical corner (`signoff sim signoff/leabit.toml model --corner typical
--samples 5`): dynamic gmin stepping, true gmin stepping, source stepping and
the transient fallback all failed, and `.noise` printed nan. The nominal run
converged only through the transient fallback.

In the tracking state the plates of C3 and C4 and the CMFB capacitors of both
OTAs sit behind open switches, so their DC level is set by subthreshold leakage
alone and Newton had no usable Jacobian there. The transient fallback also hid a
second fault. It ramps the circuit in time, and the 1 GH inductors that close the
bench's CMFB servo carried almost no current in that time, so the servo never
acted. The nominal operating point had both OTA outputs at 0.512 V of common
mode instead of vcm.

The deck now sets `.option rshunt=1e10`, which ties every node to ground
through 10 Gohm without adding noise. Dynamic gmin stepping then converges on
the nominal run and on every sample, the servo holds the output common mode at
0.599 V, and the floating plates take a defined level. The noise run takes
about 2 s of CPU where the failing search took 78 s.

| Run | ktc_uv before (uV) | ktc_uv after (uV) | sndr_db after |
|---|---|---|---|
| nominal | 144.06 | 142.81 | 59.647 |
| sample 1 | no point | 146.20 | 59.529 |
| sample 2 | 145.58 | 143.57 | 59.633 |
| sample 3 | 140.67 | 139.26 | 59.644 |
| sample 4 | 146.00 | 144.71 | 59.539 |
| sample 5 | no point | 147.24 | 59.489 |

The 1 pF that the deck had on each reference pin was for the transient fallback,
which stopped on vrefp at typical without it. The stage now holds its own
reference decoupling (`cells/residue.sp`), and the deck drives bare pins as every
bench does. The "after" runs hold both changes.
