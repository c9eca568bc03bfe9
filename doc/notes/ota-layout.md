# OTA layout

The OTA is drawn by `layout/ota.tcl`, a Magic script that places the kit's
`sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim` generators and wires them itself.
You build it with `make layout` (or `make build/layout/ota.gds`), which writes
`build/layout/ota.gds`, and you check it with `signoff run signoff/ota.toml`.
While you work on it, `signoff extract signoff/ota.toml ota` runs the match alone
and writes `build/extracted/ota.spice` in a few seconds.

## Floorplan

Every device is a generator cell with its own guard ring, a substrate ring for
NMOS and an n-well ring for PMOS. Devices stand in rows, NMOS at the bottom and
PMOS above, with the four capacitors in a row at the top. Each row is centred on
the widest one.

| Row | Devices |
|---|---|
| 1 | tail, input pair |
| 2 | NMOS cascodes, sinks |
| 3 | booster mirrors |
| 4 | fold node and vbpc followers |
| 5 | NMOS switches of the CMFB and the presets |
| 6 | fold sources |
| 7 | PMOS cascodes |
| 8 | NMOS-cascode booster pairs and tails |
| 9 | PMOS-cascode booster pairs and tails |
| 10 | PMOS switches |
| 11 | sense and refresh capacitors |

Each matched pair is split into two halves and placed A B B A about the row
centre: the input pair (with the tail halves at both ends), the sinks, the NMOS
and PMOS cascodes and the fold sources. The booster mirrors and pairs of the two
sides are mirror images about the centre.

## Wiring

Drains and the gate of each device leave upwards on Metal2 to Metal3 tracks in
the channel above the row, and sources and the ring tap leave downwards to tracks
below. The gate is taken from the generator's poly bar at a source strip, where no
drain strip passes. A net that leaves its row, and every port, has a vertical
Metal4 trunk near the middle of its terminals. The capacitor plates come down
through TopVia1 and Via4 stubs to the tracks under the capacitor row.

Every port of the subcircuit `ota` is labelled on its Metal4 trunk in the top
cell, and the internal trunks carry their net names too.

Every device has the finger count of the schematic, so the extracted netlist and
the schematic share one operating point. Devices with one finger in the first
cut (the switches, the followers) are now two or four fingers in both.

## Results

From `signoff run signoff/ota.toml` (extracted, bias as schematic):

| Item | Result |
|---|---|
| DRC, kit KLayout decks | no violation |
| LVS | match |
| Area (`ota.area_um2`) | 15,628 um2, about 83 um by 189 um |
| Wiring capacitance (`ota.wiring_fF`) | 1,288 fF |
| `ota_gain`, worst of six figures at three corners | 75.9 dB (fast_hot, OTA2 at 0.4 V of output) |

The gains, margins and crossover frequencies at every corner and crossing are in
`ota-output-swing.md`. The wiring lowers the loop crossover by 8 % to 10 % against
the schematic. The outputs carry about 110 fF of wiring each, most of it on the
long Metal3 tracks and the Metal4 trunks between rows 2, 5, 7, 10 and the
capacitors.

## What failed

- With the generators' bottom gate contacts left off, the ring came closer to
  the gate ends, and the kit's full deck reported pSD.i and pSD.j (pSD within
  0.3 um of a gate) at every finger. Both gate contacts are now drawn, and the
  sources leave on Metal2 over the bottom gate bar.
- A Via1 at the very end of a source strip had only 15 nm of Metal1 beyond it and
  failed V1.c1. The via now sits 0.24 um in from the diffusion edge.
- On the 0.5 um switch fingers the gate and source Metal2 pads at the same strip
  came within 0.175 um (M2.b). The pads are now 0.2 um tall.
- A trunk or track with one via was below the Metal3 and Metal4 minimum area
  (M3.d, M4.d). Each trunk now runs 1 um past its last via, where its label sits,
  and each track is at least 0.6 um long.
- The first match left the tail and the booster tails open, because a net with
  tracks above and below one row got no trunk. A net gets a trunk now whenever it
  has more than one track.
- The first extraction put the fold node 30 mV off the schematic
  (`ota-follower-fingers.md`).
