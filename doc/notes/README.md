# Design failure notes

Each note records one thing that did not work, the run that showed it, the cause
and the fix. Every figure in these notes comes from a run of the bench that the
note names (`signoff sim signoff/leabit.toml BENCH --corner CORNER`, or a copy
of that bench's deck with extra probes where the note says so). Notes written
before the OTA and the capacitor array were drawn give schematic figures. The
notes `ota-layout`, `caparray-*` and `gain-reference-pin` and `ota-output-swing`
give figures from the extracted OTA and array too, each labelled with its
source.
