# Design failure notes

Each note records one thing that did not work, the run that showed it, the cause
and the fix. Every figure in these notes comes from a run of the bench that the
note names (`signoff sim signoff/leabit.toml BENCH --corner CORNER`, or a copy
of that bench's deck with extra probes where the note says so). The
notes `caparray-gain-slow-cold-startup`, `caparray-ota2-floating-tops`,
`caparray-top-bus-coupling`, `convert-cosim-path-case`,
`convert-slow-cold-timestep`, `gain-reference-pin`, `ota-booster-current`,
`ota-follower-fingers`, `ota-layout` and `ota-output-swing` give figures from
the extracted OTA or array, and label each figure with its source. The notes
`model-caps-phase-level` and `model-noise-device-totals` give figures from the
model's own block decks (`model/caps.sp`, `model/noise.sp`) at typical on the
extracted OTA and array, run by `signoff sim signoff/leabit.toml model` while the model was being
written (up to commit 9a388d7), before the gain boosters drew twice the
current. The note `model-noise-operating-point` gives figures from
`model/noise.sp` on the extracted OTA and array at typical, and
`model-subadc-offset-range` from `model/subadc.sp` and the `subadc` bench on the
schematic sub-ADC, both from runs of the `model` bench on five mismatch samples
at commit 84d13ce and its successors. The notes
`ota-fold-ratio`, `ota-booster-loop-margin`, `ota-booster-mirror-offset`,
`ota-bench-operating-point-boosters` and `ota-step-slow-cold` come from the
OTA's rework for its booster loops and fold sources and label each figure as
extracted or schematic. The notes `gain-chain-strobe-timestep`,
`gain-read-before-edge` and `gain-chained-charge-terms` come from the chained
gain deck, and `bias-startup-fault-escape` from a CI run and a fault copy,
all on the extracted OTA and array. The notes
`phasegen-layout`, `phasegen-layout-gap-max` and `bias-layout` come from
`signoff sim signoff/phasegen.toml` and `signoff sim signoff/bias.toml` on the
extracted phase generator and bias, the notes `subadc-layout`,
`subadc-layout-coupling`, `subadc-layout-drc` and `subadc-decision-time` from
the drawn sub-ADC, and
the notes `capswitch-layout`, `capswitch-reset-coupling` and
`capswitch-slow-cold-timestep` from `signoff sim signoff/capswitch.toml` on the
drawn switch network, and each labels its figures as extracted or
schematic. The notes
`model-parameter-parser` and `logic-ramp-margin` come from Icarus runs of the
model and the logic bench and give no circuit figure. Every figure in the other notes comes from schematics
(the sub-ADC notes other than these four were written before the sub-ADC
was drawn, the phase generator notes other than these two were written before it
was drawn,
`ota-sink-level-startup` says so of its figures, and the other notes were
written before the OTA and the array were drawn).
