# Phase generator layout

The phase generator is drawn by `layout/phasegen.tcl`, a Magic script that reads
`cells/phasegen.sp`, flattens it to the kit's devices and places them in rows. The script holds
its own placing and wiring procedures, as every layout script does. You build it with
`make build/layout/phasegen.gds`, and you check it with
`signoff run signoff/phasegen.toml`. While you work on it,
`signoff extract signoff/phasegen.toml phasegen` runs the match alone in a few
seconds. The script flattens the schematic each time it runs, so a new size or a
new gate in `cells/phasegen.sp` reaches the layout without a second table.

## Floorplan

Every transistor is a generator cell with its own guard ring. A finger under
0.5 um gets a ring drawn by the script 0.25 um further out at the top and bottom,
because the kit's ring leaves no room there for both the gate pad and the source
via. Resistors lie along their row inside the kit's ring, and each capacitor
stands in the row of its resistor.

| Rows | Devices |
|---|---|
| 1 to 3 | power-down buffers, header and footer, clock and request gates, strobe, with the strobe delay's resistor and capacitor |
| 4 to 6 | track slice, idle sense, early and main drivers, then their resistors and capacitors |
| 7 to 9 | the same for phase A |
| 10 to 12 | the same for phase H |
| 13 to 15 | the same for phase S |
| 16 to 18 | the same for the OTA2 reset `pr2` |

In each slice the devices follow the signal from the grant stack to the drivers.
The main driver of a phase (`xi2`) and that of its complement (`xc3`) stand side
by side at the end of the row, so the two lines leave from one place and take
equal wire to the port. Both carry the same bench load.

## Wiring

Wiring follows `ota-layout.md`: drains and the gate leave upwards on Metal2 to
Metal3 tracks above the row, sources and the ring tap leave downwards, and a net
that leaves its channel gets a vertical Metal4 trunk. The script wires the cell
twice. A first pass draws nothing and finds how far each net reaches in each
channel. Trunks that share no channel then share a slot, and each channel's
tracks are packed end to end, 0.6 um apart. A resistor's first head leaves
upwards and its second downwards. The capacitor plates come down through
TopVia1 and Via4 stubs to the tracks under their row.

Every port is labelled on its Metal4 trunk in the top cell, and each inner trunk
carries its flattened net name (`xidle_trk_n` for `xidle_trk/n`).

Magic writes rppd without EXTBlock (111/0). The script adds it to the
written GDS over each resistor body and its heads, grown by 0.18 um.

Magic also leaves the body of each rppd as a node that has capacitance only.
With these nodes the operating point at typical failed in gmin and source
stepping, so `signoff/phasegen.toml` sets `rshunt=1e12`, which ties every node
to ground through 1 Tohm.

## Results

From `signoff run signoff/phasegen.toml --only drc`, `signoff extract
signoff/phasegen.toml phasegen` and `signoff sim signoff/phasegen.toml phasegen`
at each corner (extracted):

| Item | Result |
|---|---|
| DRC, kit KLayout decks | no violation |
| LVS | match |
| Area (`phasegen.area_um2`) | 22,652 um2, about 78 um by 291 um |
| Wiring capacitance (`phasegen.wiring_fF`) | 1,894 fF |

| Corner | gap_ns, schematic | gap_ns, extracted | gap_max_ns, schematic | gap_max_ns, extracted |
|---|---|---|---|---|
| typical | 1.994 | 2.707 | 2.158 | 2.926 |
| slow_cold | 2.606 | 3.675 | 2.818 | 3.962 |
| fast_hot | 1.596 | 2.114 | 1.715 | 2.266 |

The schematic figures are those of `phasegen-gated-rail-gap.md`. The row
`phase_gap` is met at every corner on the extraction, but `phase_gap_max` is not
met at slow_cold (`phasegen-layout-gap-max.md`). The one whole
`signoff run signoff/phasegen.toml` was made with a resistor row for each
slice, before the tracks were packed, and gave SIGNOFF PASS, with `phase_gap` at
2.548 ns at fast_hot. It was not repeated on the packed layout, whose checks
were run one by one.

## What failed

- Inside the kit's ring, a single 0.3 um finger leaves 0.08 um between the
  Metal2 pads of the gate and the source via (M2.b needs 0.21 um). This was
  found from the generator's geometry before the first DRC. These devices now
  have their own wider ring, with the gate pad raised on a Metal1 tab and the
  source via at the middle of the strip.
- The first DRC found 271 Metal1 shapes under 0.09 um2 (M1.d): the lone bottom
  gate head of every single-finger device and the strips of the narrow ones. The
  script now widens each to at least 0.09 um2. The first widening left 0.14 um
  between the two tabs of a narrow device (M1.b), and the inner tab edges now
  stay 0.18 um apart.
- The first floorplan placed all resistors in one row and all capacitors above
  it. The RC nodes then carried 61 fF to 119 fF of wire against capacitors of
  54 fF to 96 fF, and at fast_hot `gap_ns` grew from 1.596 ns to 2.841 ns and
  `gap_max_ns` from 1.715 ns to 3.597 ns. Each slice now
  has its own resistor and capacitor row, which brought the RC nodes down to
  29 fF to 34 fF. Packing the tracks end to end then shortened the cell from
  456 um to 291 um, and the RC nodes carry 20 fF to 29 fF.
