# Sub-ADC layout

The sub-ADC is drawn by `layout/subadc.tcl`, a Magic script that places the kit's
`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim` generators and wires them
itself, with the row engine of `layout/ota.tcl`. You build it with
`make build/layout/subadc.gds`, and you check it with
`signoff run signoff/subadc.toml`. While you work on it,
`signoff extract signoff/subadc.toml subadc` runs the match alone and writes
`build/extracted/subadc.spice` in a few seconds. The macro benches simulate
`build/extracted/subadc.merged.spice`, which `make build/extracted/subadc.merged.spice`
writes from it with `scripts/merge_fingers.tcl`. That script merges the fingers
of every transistor (111 fingers into the 86 transistors of the schematic) and
passes the rppd and cap_cmim lines through unchanged.

Magic writes the rppd without its EXTBlock layer, so the script ends by adding
that layer to every resistor cell of the GDS (`layout/extblock.tcl`), 0.18 um
around the resistor's poly.

## Floorplan

Every transistor and resistor is a generator cell with its own guard ring. Rows
may mix NMOS and PMOS, and the gap grows from 0.6 um to 1.4 um where an n-well
ring meets a substrate ring. The two tap capacitors stand at the bottom, and the
rows above them run from the bottom up:

| Row | Devices |
|---|---|
| 1 | rppd: preamplifier loads of the h comparator, ladder units 1 to 8, loads of the l comparator |
| 2 | ladder switches, preamplifier tails, power-down switches of the tails |
| 3 | h preamplifier inputs |
| 4 | l preamplifier inputs |
| 5 | NMOS halves of the input mux |
| 6 | PMOS halves of the input mux |
| 7 | latch input pairs and latch tails |
| 8 | latch NMOS pairs with the da and db reset devices at their ends |
| 9 | latch PMOS pairs with the la and lb reset devices at their ends |
| 10 | NMOS of the SR latches, their inverters and output buffers, and of the strobe gate and pdb inverter |
| 11 | PMOS of the same gates |

## Matching

Each preamplifier's four inputs (xsig_p, xsig_n, xref_n, xref_p) are split into
two fingers of 2 um and placed A B C D D C B A, so every device has its centroid
at the row centre. The tails are split the same way (A B B A). In each latch the
input pair and the NMOS and PMOS cross-coupled pairs are two fingers each,
interdigitated A B B A. The eight ladder units stand in one row with a dummy
unit at each end, and the preamplifier loads stand beside them between dummies
of their own 0.5 um width. Every dummy has both ends on vss, so LVS drops it.
The tap capacitors (xdec_th, xdec_tl) sit under the ladder, each on the side of
its own tap. The schematic gives the split devices two fingers of the same total
width, so the extraction and the schematic share one operating point.

## Wiring

Drains and gates leave upwards on Metal2 to Metal3 tracks above the row, and
sources and the ring taps leave downwards to tracks below, as in the OTA. A
resistor takes its upper end to the tracks above and its lower end to the tracks
below, and the loads and the ladder taps have their nets at the upper end, next
to the preamplifiers. Each net that leaves its row, and every port, has a
vertical Metal4 trunk near the middle of its terminals. Trunks stand 1.2 um
apart, and two trunks share a slot only where their spans leave a gap. The
clock track of every row lies nearest the devices, with two empty tracks
between it and the next net. Every port of the subcircuit `subadc` is labelled
on its Metal4 trunk in the top cell. vcm is not used inside, so it has a bare
Metal4 pin at the lower left.

The preamplifier outputs sit on 50 kohm loads, so their coupling sets how far
the extracted thresholds move from the schematic. `subadc-layout-coupling.md`
gives the floorplans that failed, and `subadc-layout-drc.md` the rule failures.

## Results
From `signoff run signoff/subadc.toml`, which ended in SIGNOFF PASS
(extracted sub-ADC, bias as schematic):

| Item | Result |
|---|---|
| DRC, kit KLayout decks | no violation |
| LVS | match |
| Area (`subadc.area_um2`) | 13,068 um2, about 43 um by 304 um |
| Wiring capacitance (`subadc.wiring_fF`) | 959 fF |
| `subadc_threshold`, worst of 18 figures at three corners | 7.0 mV (fast_hot, and slow_cold within 1 uV) |

The `subadc` bench gives these figures on the extraction and, at typical, on
the schematic (`signoff sim signoff/leabit.toml subadc` before the sub-ADC's
layout was listed there):

| Corner | Source | thr_hi_mv | thr_lo_mv | th_error_mv, worst | t_decide_ns |
|---|---|---|---|---|---|
| typical | schematic | +99.0 | -99.0 | 3.0 | 0.61 |
| typical | extracted | +103.0 | -99.0 | 5.0 | 12.3 |
| slow_cold | extracted | +101.0 | -95.0 | 7.0 | 15.8 |
| fast_hot | extracted | +105.0 | -99.0 | 7.0 | 410.9 |

The thresholds of the extraction sit close enough to one of the bench's 5 mV
decision levels that a decision goes the wrong way, and `t_decide_ns` then gives
the time to a later edge. The extracted sub-ADC therefore misses the project's
`comparator_decision` row, which stands in `signoff/pending`
(`subadc-layout-coupling.md`). The merged netlist gives the same thresholds as
Magic's netlist at typical (`signoff sim signoff/leabit.toml subadc`).
