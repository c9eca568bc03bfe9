# Design failure notes

Each note records one thing that did not work, the run that showed it, the cause
and the fix. Nothing is drawn yet, so every figure in these notes comes from a
schematic run of the bench that the note names (`signoff sim
signoff/leabit.toml BENCH --corner CORNER`, or a copy of that bench's deck with
extra probes where the note says so).
