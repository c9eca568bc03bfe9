# Switch network reset-switch coupling

The first drawn switch network matched its schematic and passed DRC, but the
`gain` bench of `signoff/capswitch.toml` (extracted switch network, the other
blocks as schematics) gave an averaged gain error of 5.59 % at typical and
5.25 % at slow_cold, against 0.053 % with the schematic network in the macro
configuration. Phase A alone was 4.16 % low at typical.

## Cause

Magic extracts about 1.45 fF between the source and drain strips of every
10 um finger, about 0.15 fF per um of switch width. The schematic has no such
term, since the transistor model carries no coupling between the strips. The
two OTA1 reset switches of a side (`xrt1` and `xrs1`, 30 um each as NMOS and
as PMOS) put 21.5 fF between o1p and x1p, and the OTA2 reset switch (`xr2`,
50 um each) put 18.3 fF between o2p and x2p. Those switches are open while
their OTA amplifies, so the coupling acts as extra feedback capacitance. It
adds to C1 and to C2 alike and escapes the averaging, which is the same
mechanism as case P1 of the design review. 21.5 fF against 0.5 pF explains the
4.2 % of phase A, and 18.3 fF against the 1 pF of C3 and C4 the rest.

## Fix

The sizes of the reset switches are set by Ron at slow_cold and were kept.
Two changes were made:

- The drains leave their strips through one via at the end, as the sources
  do, and no Metal2 runs along a strip. This took the coupling from 21.5 fF
  to 17.5 fF.
- Each reset switch has a cancelling switch of the same strips, held off,
  from the opposite OTA output to the same summing node (`xrt1pdn`,
  `xrt1pdp`, `xr2pdn`, `xr2pdp` and their n-side twins in
  `cells/capswitch.sp`). For a differential output the two couplings inject
  opposite charges. Their leakage cancels in the same way.

The extraction then gave 17.53 fF from o1p to x1p against 17.57 fF from o1n to
x1p, and 14.62 fF from o2p to x2p against the same from o2n. The `gain` bench
gave 0.0018 % at typical and 0.101 % at fast_hot on the extracted network,
at the default trtol of 7 (`capswitch-slow-cold-timestep.md`).
The cancelling switches add their junctions to each summing node, which
lowers the feedback factors slightly.
