# Sub-ADC layout rule failures

The sub-ADC is drawn with the same row engine as the OTA (`layout/subadc.tcl`),
but it has one-finger transistors, rppd resistors and rows that mix NMOS and
PMOS, which the OTA has not. Each failure below came from
`signoff run signoff/subadc.toml --only drc,lvs` on the kit's KLayout deck, and
LVS matched in every one of these runs.

## What failed

- A one-finger 0.13 um device has a bottom gate bar of 0.51 um by 0.16 um,
  0.082 um2 of Metal1, below the 0.09 um2 of M1.d (77 markers). The top bar
  already merges with the gate pad, so the script now draws the bottom bar
  0.61 um long on such devices.
- The rppd generator draws its own Via1 and Metal2 pad at each end when it is
  given `bar 0`. A second Via1 drawn by the script sat 0.015 um beside it and
  failed V1.b (40 markers). The script now runs its Metal2 straight from the
  generator's pad.
- Rows that hold PMOS beside NMOS (the latch rows and the tail row with the
  ladder switches) failed NW.c, NW.f and pSD.c with the 0.6 um gap of the OTA,
  because an n-well ring then sits too close to a substrate ring. The gap grows
  by 0.8 um wherever the device type changes along a row.

Magic writes the rppd without EXTBlock, so `layout/extblock.tcl` adds the layer
to every resistor cell of the written GDS, 0.18 um around the resistor's poly,
as Rppd.d asks. That was done before the first check, so no run failed on it.
