# OTA2 common mode in the first S

OTA2 refreshes its small CMFB capacitors on S (cf1 = ps) and shares them with the
sense capacitors on A (cf2 = pa). After a wake count the first A therefore shares
capacitors that no S has refreshed yet, while `init` presets only the sense
capacitors.

## What failed

A fast_hot gain run showed the common mode of o2 moving from 0.565 V to 0.50 V
during the first A, and in the first S o2n fell to 0.333 V, below the 0.4 V floor
of the output swing. The +180 mV level then comes out lower than the -180 mV level.
In the present bench, whose shunts start the refresh capacitors at 0 V, fast_hot
gives err_pct = 0.341 % with o2 of +0.35853 V and -0.35902 V.

A run of the same deck with the refresh capacitors of both OTAs set to vcm and
vcmfb at the start (an `.ic` in a private copy) gave err_pct = 0.269 % and
offset_mv = 0.006 instead of -0.122, which confirms the cause. The rest of the
fast_hot error comes from the OTA gain, since err_a_pct is 0.134 %.

## Fix

`init` must also preset the refresh capacitors of the OTA (top plates to vcm,
bottom plates to vcmfb), for example by closing the cf1 switches while `init` is
high. The same first share happens after every wake-up in the macro, so the fix
belongs in the `ota` cell and not in the bench.

The `ota` cell now closes the refresh presets while `init` is high (see
`ota-refresh-preset.md`), and the fast_hot gain run then gave err_pct = 0.079 %
with offset_mv = 0.058.
