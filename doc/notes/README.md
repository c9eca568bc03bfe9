# Design failure notes

Each note records one thing that did not work, the run that showed it, the cause
and the fix. Every figure in these notes comes from a run of the bench that the
note names (`signoff sim signoff/leabit.toml BENCH --corner CORNER`, or a copy
of that bench's deck with extra probes where the note says so). The
notes `caparray-gain-slow-cold-startup`, `caparray-ota2-floating-tops`,
`caparray-top-bus-coupling`, `convert-slow-cold-timestep`,
`gain-reference-pin`, `ota-follower-fingers`, `ota-layout` and
`ota-output-swing` give figures from the extracted OTA or array, and label each
figure with its source. Every figure in the other notes comes from schematics
(the sub-ADC and phase generator benches hold no drawn block,
`ota-sink-level-startup` says so of its figures, and the other notes were
written before the OTA and the array were drawn).
