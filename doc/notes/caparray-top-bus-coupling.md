# Capacitor array top-plate coupling

The drawn array runs every top plate north on TopMetal2 to a TopMetal1 bus and
every bottom plate south on Metal4 to a Metal3 bus under the dummy row, so no
bottom plate faces a summing node of the other OTA. The figures below are sums of
the coupling capacitors between nets in `build/extracted/caparray.spice`, written
by `signoff extract signoff/caparray.toml caparray` (extracted layout).

## What failed

In the first cut the top buses lay in the order c3p, c3n, c4p, c4n, c1p, c1n,
c2p, c2n, and the east half of the array mirrored the track order of the west
half. Every OTA1 bus then faced a bus of the other side, and the facing
TopMetal2 tracks of two neighbouring columns belonged to opposite sides. The
extraction gave 57.7 fF between x1p and x1n (the c1t and c2t nets of each side).
At the boundary between the groups, x1p coupled 8.3 fF to the C4n top while x1n
coupled 3.3 fF to the C4p top, so the two sides were not alike.

## Fix

The OTA1 buses are paired by side (c1p, c2p, c1n, c2n), because c1t and c2t join
on x1 in the residue stage. Every even column flips its track order, so that
facing tracks of neighbouring columns carry the same side, and the array stays a
mirror image about its centre. A vss TopMetal1 line lies between the OTA2 and
OTA1 buses and drops to the dummy plates of columns 2 and 7.

After this fix the extraction gave 32.2 fF between x1p and x1n, and 3.9 fF from
x1p and 4.3 fF from x1n to the OTA2 tops of their own side. The c1t to c4t
coupling across the sides fell from 4.8 fF to 0.09 fF. The coupling between x1p
and x1n only loads OTA1, whose inputs are both driven whenever the charge on
them counts. The OTA2 tops are different, and `caparray-ota2-floating-tops.md`
describes what they needed next, including the track table that now sets the
order of the tracks column by column. The bottom-to-top coupling from a capacitor of
one OTA to a summing node of the other was at most 23 aF in the first cut and
9 aF after this fix, and the final layout has none that Magic extracts.
