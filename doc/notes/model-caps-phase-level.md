# Logic level for phase S in the capacitance deck

The first `model/caps.sp` took the logic high level for its phase S requests from
`v(dvdd)` after an AC analysis. That vector holds the AC value of the node, which is
zero, and ngspice printed "Error: indexing a scalar" and left the phase sources as
they were. The run went on and read OTA2's summing node in phase A, where the flip
switches of C3 and C4 are open: 1.682 pF on `x2p` at typical against 1.696 pF in
phase S. The deck now runs an operating point first and keeps the level in a
control variable (`set high`), and `model/spice.tcl` fails any run whose log holds a
line that starts with "Error", which is how the slip was found.
