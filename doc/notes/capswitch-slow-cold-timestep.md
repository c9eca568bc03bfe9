# Switch network gain run at slow_cold

The `gain` bench of `signoff/capswitch.toml` (extracted switch network, the
other blocks as schematics) stopped at slow_cold with "Timestep too small;
time = 7.42255e-07, timestep = 1.25e-21: trouble with node vrefp". The stop
came 3.9 ns after the last rising clock edge, where the early phases switch,
and after every measure of the bench had been taken. The deck ran with the
options of the array's configuration (`reltol=1e-4 method=gear`), so trtol
stayed at its default of 7. The macro decks meet the same stop at the same
place in the clock (`convert-slow-cold-timestep.md`).

## Fix

The configuration sets `trtol=1`, which the macro benches use as well. At
slow_cold the run then finished with an error of 0.0231 % in 219 s of CPU
time. A run with `trtol=3` also finished (0.0262 %, 182 s), but it was not
taken, because the margin of trtol 4 against 7 in the burst runs shows how
close such a setting sits to the stop. The figures of the three runs differ
by up to 0.008 %, the size of the numerical noise of this measure.
