# OTA operating point in the ota bench

The first .op of the ota bench failed gmin and source stepping and fell back to a
transient operating point. With cf1 and cf2 both low, the refresh capacitors of the
CMFB float behind off switches and have no DC path. The bench now holds cf1 high, as
in phase A of OTA1 and phase S of OTA2, which ties the refresh capacitors to vcm and
vcmfb. The bench-only servo on cmc is limited to 0.3 V around vcmfb, because an
unlimited servo drove cmc far below ground during the Newton iterations.
