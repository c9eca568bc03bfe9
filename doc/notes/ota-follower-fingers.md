# Follower finger widths and the fold node level

The PMOS boosters compare the fold node, shifted down by the follower xfsp, with
vbpc, shifted down by xfsr. xfsr is half of xfsp at half the current, so both
shifts are equal only while both devices have the same finger width.

## What failed

The first extraction of the drawn OTA gave the fold node 30 mV higher than the
schematic (`fold_vsd_mv` of 145 mV against 175 mV at typical, extracted against
schematic). The layout drew every single-finger device as two fingers, so xfsp had
fingers of 2 um and xfsr fingers of 1 um, and the narrow-width shift of the
threshold moved the fold node. The schematic had an error of its own: with one
finger each (4 um and 2 um) the fold node sat 26 mV below vbpc at typical, against
14 mV with equal fingers, and the replica had been tuned with that offset in place.

## Fix

xfsp and xfsn are now four fingers of 1 um and xfsr two fingers of 1 um, with
their current sources at 2 um fingers, in the schematic and in the layout alike.
The replica was tuned again for this (xpcb of 340/2 um). Every device of the
schematic now has the finger count of the layout, so the extracted netlist and the
schematic give the same operating point (`fold_vsd_mv` of 175.6 mV at typical in
both).
