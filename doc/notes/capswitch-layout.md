# Switch network layout

The switch network is drawn by `layout/capswitch.tcl`, a Magic script that
places the kit's `sg13_lv_nmos` and `sg13_lv_pmos` generators and wires them
itself, in the way of `layout/ota.tcl`. You build it with
`make build/layout/capswitch.gds` and check it with
`signoff run signoff/capswitch.toml`. While you work on it,
`signoff extract signoff/capswitch.toml capswitch` runs the match alone in a
few seconds.

## Floorplan

Every device is a generator cell with its own guard ring, and every device has
the width and finger count of `cells/capswitch.sp`. The p half lies west of a
vertical axis and the n half is its mirror image east of it, with every p net
replaced by its n twin. The DAC select logic is shared by both halves and sits
on the axis below them.

| Row | Devices | Halves |
|---|---|---|
| 1 | DAC select NMOS: zero decode, NAND pull-downs, inverters | shared |
| 2 | DAC select PMOS | shared |
| 3 | bottom-plate switches, NMOS: input, C1 and C2 feedback, o2 sampling, C3 and C4 bottoms, references | mirrored |
| 4 | the same switches, PMOS, above their NMOS twins | mirrored |
| 5 | OTA1 and OTA2 resets, C3 and C4 top switches and the cancelling switches, PMOS outside and NMOS inside | mirrored |

In row 5 the OTA1 reset switches sit in the middle of each half, so the x1
lines are the shortest of all. The NMOS and PMOS groups of the row are 3 um
apart for their wells.

## Wiring

Drains, sources and the gate of each device leave on Metal2 to Metal3 tracks in
the channel above or below its row, as in the OTA, and a net that leaves its
channel, and every other port, has a vertical Metal4 trunk. A p-half net takes
a trunk near the middle of its terminals and its n twin the mirrored slot. vss
has the trunk on the axis.

The channels are arranged so that phases and OTA outputs never share a channel
with a summing node or a top plate:

- Row 5 takes its gates, OTA outputs and rails down, and its summing-node and
  top-plate terminals up. The channel above row 5 holds only x1, x2, c3t and c4t
  of each side, and no trunk enters it.
- Rows 3 and 4 meet at the plate lines. Their plate terminals go into the band
  between them and everything else goes out the other side.

The plate lines c1pb to c4nb are Metal3 lines in the band between rows 3 and 4,
at the heights and on the layer of the bottom buses of `layout/caparray.tcl`,
and they run to the east edge. The top plates c3pt to c4nt and the OTA1 summing
nodes climb from their tracks on TopMetal2 and turn east on TopMetal1 at the
heights of the array's top buses (x1p serves both c1pt and c2pt). With the
array's origin 6.4 um east of the east edge and at the height that the script
prints, every line continues straight into its bus, so the macro can abut the
two cells. The port labels of these lines are at the east edge. x2p and x2n are
labelled on their Metal3 tracks, and every other port on its trunk.

## Shields and coupling

The rising top-plate lines lie above every device row, so no phase or OTA output
runs under or beside them. A vss TopMetal1 line lies between the C3, C4 and C1,
C2 groups, as in the array, and lands on the vss trunk. Within a half, a line
that rises higher lies further west, so no line of a half crosses another of
the same half. The east-going p lines cross the n risers, which puts at most
0.75 fF between a top plate and the other side's x1 line.

The summing nodes couple to all phases together by 1.6 fF (x1) and 3.7 fF (x2),
alike on both sides, and to the OTA outputs of the other OTA by under 0.1 fF.
Each reset switch couples its OTA output to its summing node by 17.5 fF (OTA1)
and 14.6 fF (OTA2) across its own strips. An equal switch held off from the
opposite output cancels it (`capswitch-reset-coupling.md`).

## Results

From `signoff run signoff/capswitch.toml` at commit a32d9e3 (extracted
switch network, with the OTAs, the array, the phase generator and the bias as
schematics). The fault row gives the same three corners on the patched copy that the run builds.

| Item | Result |
|---|---|
| DRC, kit KLayout decks | no violation |
| LVS | match |
| Area (`capswitch.area_um2`) | 24,795 um2, 130.3 um by 190.4 um |
| Wiring capacitance (`capswitch.wiring_fF`) | 2,165 fF |
| `gain` at typical, slow_cold, fast_hot | 0.0042 %, 0.0231 %, 0.0999 % |
| Planted fault `capswitch_ota1_output_by_summing_node`, about 2.5 fF | 0.219 %, 0.226 %, 0.145 %, escapes |
| Planted fault `capswitch_ota1_output_strap_by_summing_node`, about 6 fF | 0.545 %, 0.523 %, 0.509 % |

The plot `doc/capswitch-layout.png` is written by `scripts/plot_layout.py`
from the GDS. In `signoff/leabit.toml` the macro benches simulate the
network's extraction with its fingers merged
(`build/extracted/capswitch.merged.spice`). On that configuration the `gain`
bench at typical gave 0.0133 % where the schematic network gave 0.0531 %.

## What failed

- The reset switches couple their OTA output to the summing node across their
  own strips, which cost 5.6 % of gain until equal switches held off from the
  opposite output cancelled it (`capswitch-reset-coupling.md`).
- The slow_cold gain run stopped with "timestep too small" at trtol 7
  (`capswitch-slow-cold-timestep.md`).
- A single finger's second gate bar was a Metal1 island of 0.08 um2 and failed
  M1.d at 64 places. The script now widens that bar to 0.51 um by 0.21 um.
- The first planted output line put 2.5 fF on x1n and 0.45 fF on x1p, which
  moved the gain by only 0.22 % at typical (0.219 %) and slow_cold (0.226 %),
  so the row did not see it, nor at fast_hot (0.145 %). A coupling on one side
  of a differential stage moves the gain by about half of its ratio to C1. That
  fault stays in as a listed miss, and a second one, the same line strapped on
  Metal5 under the x1n lines for about 6 fF, is caught at every corner.
