Design review findings
======================

The plan was reviewed before any circuit existed, and a second review of the
plan and the specification followed. Each finding below was worked as a
concrete failing case. The table gives the fix that the design carries, or the
reason there is none yet, and the run that covers the case. Runs named here
are benches of ``signoff/leabit.toml`` unless stated otherwise. The figures
of rows R1 to R9 and P2 come from schematic runs of the first cut. The figures
of rows R10 to R16 and P1 come from the ``.ci/run`` of commit 4e11b28 on a
clean clone, which simulated the extracted OTA and array in the ``ota``,
``bias`` (the OTAs are its load), ``gain``, ``gain_skew``, ``convert``,
``wake`` and ``sleep`` benches and schematics alone in the ``subadc``,
``phasegen`` and ``ron`` benches, unless the row names
another run (the first cut's figures in the failing case, or
``doc/crossings.md``). The figures that rows R2, R6, R7, R10, R14 and R15
give for the model, the wake count of 4 clocks, the faster gain boosters and
trtol at 1 come from the ``.ci/run`` of commit 8410897 on a clean clone, or
from the run that the row names. Rows R17 to R20 come from a review of the
drawn core. Their failing cases give the review's own figures, and their
fixes give figures from single bench runs on the extracted OTA and array
(``signoff sim signoff/leabit.toml BENCH --corner C --samples 0``), which the
notes that each row names list with their commits.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Waking at +0.2 V (x = 0.5) gives Va = 0 for any gain, so every residue
       is zero and an unbiased core still returns the right code.
     - serious
     - The wake bench converts +360 mV (x = 0.9, residues 0.8, 0.6, 0.2,
       0.4), releases pd 0.6 ns after a rising clock edge and prints the
       supply current, ``vbn`` and ``vcmfb`` at the first sampling instant.
     - ``wake`` at every corner
   * - R2
     - OTA offsets were not stored. Top plates sampled on VCM add about
       2.2 Vos1 + 1.1 Vos2 of input offset each cycle, about 6 LSB sigma.
     - serious
     - Both OTAs are autozeroed. Each is in unity-gain reset while the
       capacitors on its inputs sample, so the top plates hold its offset.
     - ``offset_mv`` of ``gain`` in the 20-sample mismatch run, and the
       burst on five mismatch seeds (``make seeds``, ``doc/burst-seeds.md``):
       mid-scale codes 510 to 512, worst error 1.50 LSB
   * - R3
     - With summing-node parasitics (beta 0.40 and 0.80) an OTA gain of
       66 dB leaves about 0.19 % of gain error, enough to move the +399 mV
       level by more than 3 LSB.
     - serious
     - The averaged gain error is budgeted at 0.1 % including settling,
       which asks for 72 dB of OTA gain at every corner.
     - ``ota`` and ``gain`` at every corner, ``convert`` at +-399 mV
   * - R4
     - The lv NMOS reaches gm/gds of only 25 to 46, so a plain folded
       cascode gives 62 dB to 68 dB and loses gain at fast_hot.
     - serious
     - Long NMOS cascodes and sinks with a small output-branch current, and
       gain boosting where a corner stays below 72 dB.
     - ``ota`` at typical, slow_cold and fast_hot
   * - R5
     - A 60 uA bias slews about 1.85 pF of OTA mirror gates too slowly and
       settles in about 270 ns at slow_cold, over the 250 ns limit.
     - serious
     - A 0.2 mA bias, measured with both OTAs as its load. The wake boost
       planned here never conducted and was removed (R14).
     - ``bias`` at slow_cold
   * - R6
     - Running the burst twice at each corner, and again for a fault that
       moves a model figure, does not fit 30 min of CI.
     - serious
     - One burst per corner. ``convert`` is a command bench that runs the
       burst once and then the model on the same four levels with that
       corner's block parameters, and prints ``agree_lsb``. The planted OTA
       fault (``tests/faults/ota_cmfb_sense_cap_size.patch``) aims at
       ``sndr``, which runs only at slow_cold, so no burst runs again for it.
     - CPU time of each bench in ``doc/cpu-time.md``, the CI time, and the
       fault ``ota_cmfb_sense_cap_size`` of ``signoff/leabit.toml``
   * - R7
     - The wake time left out the pd synchroniser, which adds up to three
       clocks.
     - moderate
     - The first code arrives within 3 + W + 28 clocks. W is now 4, which
       gives 1.166 us with pd released just after a rising edge (R14).
     - ``wake``, with pd released just after a rising edge
   * - R8
     - Transmission gates at 0.6 V lose most of their drive at slow_cold
       (0.44 kohm at typical, 3.3 kohm at slow_cold for 10 um devices).
     - moderate
     - Every switch in a feedback path is sized at slow_cold for Ron times
       1 pF below 2 ns.
     - ``gain`` and ``convert`` at slow_cold, and the Ron sweep of
       ``tb/ron.sp`` recorded in ``doc/ron-sweep.md``
   * - R9
     - The sub-ADC mux and comparator reset switched on the edge that closes
       tracking and kicked the input as it was sampled.
     - moderate
     - The mux changes on ``ptrk`` and ``ph``, which fall after the early
       phases, and the strobe is a pulse of about 5 ns.
     - ``convert`` at +100.4 mV, ``phasegen`` (``strobe_ns``)
   * - R10
     - At ff, 1.14 V and 85 C the fold node sat at vdd - 0.27 V, so at
       0.4 V of differential output the PMOS cascode left saturation and the
       OTA's gain fell from 73.7 dB to 48.5 dB; at ss, 1.14 V, -40 C with bcs
       passives the fold source kept only 34 mV above VDSAT. The ``ota``
       bench measured the gain only at zero output.
     - serious
     - The cascode gate levels come from self-cascode replicas in the bias,
       so they follow the fold source and the sink instead of a fixed drop
       below vdd, and the PMOS cascodes are wider
       (``doc/notes/ota-output-swing.md``). ``ota`` prints ``a0_db`` at
       0 V and +-0.4 V of output for each OTA: 70.9 dB worst at ff, 1.14 V,
       85 C with the faster gain boosters (71.2 dB before them), and 76.0 dB
       at the ss crossing with bcs passives before them.
     - ``ota`` at every corner (``ota_gain``), ``ota_gain_low_supply`` and
       ``gain_low_supply`` at fast_hot with vdd and dvdd at 1.14 V, the
       crossings in ``doc/crossings.md``, and ``model`` at slow_cold, whose
       model takes each OTA's gain at 0 V and +-0.4 V of output from the
       ``ota`` bench and interpolates it over the swing, so the SNDR sees
       the compression at full scale
   * - R11
     - Samples 7 and 20 of the 20-sample gain run found no operating point.
     - serious
     - The gain bench powers up from zero (uic, 20 ns supply ramp) as the
       macro benches do, and its reference pins carry 1 pF
       (``doc/notes/gain-reference-pin.md``). All 20 samples ran, with
       ``err_pct`` from 0.056 % to 0.115 % on the extracted core with the
       faster gain boosters (0.005 % to 0.080 % before them).
     - ``gain_mismatch`` (20 samples at typical)
   * - R12
     - Both preamplifier pairs shared one tail, so a threshold moved by
       about 1.8 mV per mV of common mode away from 0.6 V.
     - moderate
     - Each pair has its own NMOS current-source tail
       (``doc/notes/subadc-common-mode.md``). ``subadc`` prints the
       threshold error at 0.57 V, 0.6 V and 0.63 V of common mode: 3 mV at
       most at the three corners, 5 mV at slow_cold with the outer ramps at
       0.54 V and 0.66 V (``doc/crossings.md``).
     - ``subadc`` at every corner, project row ``subadc_threshold`` (25 mV)
   * - R13
     - Nothing showed on transistors that the averaging removes a capacitor
       ratio error.
     - moderate
     - ``tb/gain_skew.sp`` adds a kit capacitor of 2 % across C2 on both
       sides. On the extracted core at typical phase A alone is 0.99 % off
       while the averaged gain error is 0.069 %, against 0.079 % without the
       skew.
     - ``gain_skew`` at typical, rows ``gain_skew`` and
       ``gain_skew_phase_a``
   * - R14
     - The wake boost took its gates from the lines it slewed and never
       conducted.
     - moderate
     - Removed (``doc/notes/bias-wake-boost.md``). The bias settles within
       90 ns at every corner, 62 ns to 81 ns at the crossings, so the wake
       count W was cut from 10 to 4 clocks (133 ns, two of them with the
       CMFB preset). The first code now arrives 1.166 us after the release
       at every corner, with the code at +360 mV unchanged, which meets the
       1.2 us stretch row.
     - ``bias`` at every corner, ``wake`` against ``wake_error`` and the
       stretch row, the logic bench (first code 3 + W + 28 clocks after
       the release, W read from the controller)
   * - R15
     - The whole CI took 59 min and 340 CPU-minutes, over what a 2-core
       machine finishes in 120 min, before the extracted core was added.
     - serious
     - The gain bench runs 0.74 us from zero with a 1 ns step, and the macro
       benches simulate the OTA's extraction with the fingers of each device
       merged. ``set xtrtol=7``, which kept trtol at 7 beside the XSPICE
       controller, was taken out again: with it the burst and the wake-up at
       slow_cold stopped with "timestep too small"
       (``doc/notes/convert-slow-cold-timestep.md``). ``doc/cpu-time.md``
       gives each option's evidence on the same runs and the CPU time of
       every bench and of the whole CI.
     - CPU time of every bench in ``doc/cpu-time.md``, and of the whole CI
   * - R16
     - The sub-ADC ladder drew about 20 uA from vrefp, and the 50 ohm
       sources of the benches moved the reference by 0.5 % of full scale:
       the wake code at +360 mV was 974 where an ideal conversion gives 972.
     - moderate
     - The ladder units are ten times larger, so the sub-ADC draws about
       2 uA (``doc/notes/subadc-reference-load.md``). ``convert`` prints
       ``i_refp_ua`` and ``i_refn_ua`` (2.5 uA each at typical with the
       DAC's charge), the README states the current and the 50 ohm source it
       assumes, and the wake code at +360 mV is 972.
     - ``wake`` at every corner (code 972), ``convert`` (reference current)
   * - R17
     - The input tail carries more than each fold source at every corner
       (173, 121 and 237 uA against 138, 106 and 172 uA at typical,
       slow_cold and fast_hot), so once an OTA's input error passes 60 mV
       to 80 mV the PMOS cascode on the heavy side cuts off and its fold
       node collapses. The recovery depends on the residue size.
     - serious
     - Not mended. The ``ota`` bench prints each OTA's fold-source to tail
       ratio (0.69 to 0.88 at the corners and crossings, against 1.2 in the
       row ``ota_fold_ratio``), and three attempts within the OTA's power
       either cost the slow_cold gain (0.979 % with a 100 uA tail) or missed
       the ratio at fast_wcs (``doc/notes/ota-fold-ratio.md``). The
       ``ota_step`` bench shows the cut-off: the lowest cascode current is
       -1.4 uA to +2.6 uA against 52 uA at rest, and OTA2 settles 0.41 %
       high from a 0.4 V step at slow_cold. Both rows stand in
       ``signoff/pending``.
     - ``ota`` (``fold_ratio``) and ``ota_step`` at every corner
   * - R18
     - Each booster's 24/4 um NMOS mirror puts a pole at 31 to 41 MHz, below
       the main loops' 56 to 84 MHz crossover, and the PMOS booster tails
       sit below VDSAT at typical and slow_cold. No bench showed the eight
       booster loops.
     - serious
     - The booster mirrors are 10/0.5 um with their output side cascoded
       from a local ``vbc`` line, which puts the mirror pole near 800 MHz.
       The PMOS booster pairs are wider at a lower VSG, so their tails keep
       60 mV over VDSAT at slow_cold, and the NMOS booster tails carry
       68 uA with 125 fF on each output. The ``ota`` bench breaks each
       booster loop at its output and gives 60.8 deg to 67.5 deg over the
       corners and crossings, against the row ``ota_booster_margin``
       (``doc/notes/ota-booster-loop-margin.md``). Each OTA draws 0.509 mA
       at typical against 0.541 mA before.
     - ``ota`` at every corner, row ``ota_booster_margin``
   * - R19
     - The gain row was read at one input level with d = 0, and a
       large-signal term of up to 0.11 % partly cancelled the finite-gain
       term. The ``ota`` bench loaded OTA2 with a feedback factor of 0.77
       against 0.59 in the stage.
     - serious
     - The ``gain_cases`` bench runs seven chained cycles and prints the
       signed errors of phase A, phase H and the average for d = -1, 0 and
       +1 at a small and a large residue, each beside its finite-gain term
       from the summing nodes, and ``doc/gain-budget.md`` gives the budget
       term by term. Its worst case misses 0.25 % (0.424 % at typical, on
       the current OTA) through charge terms of 24 uV to 453 uV that act as
       offsets after S, cause not found
       (``doc/notes/gain-chained-charge-terms.md``), so the row
       ``gain_every_case`` stands in ``signoff/pending`` and the ``gain``
       rows keep the tracked level pair. The ``ota`` bench loads OTA2 with
       the stage's own switches and array in phase S. The model takes the
       settled gain of each residue size from the ``ota_step`` bench.
     - ``gain_cases`` at typical, ``gain`` at every corner and on 20
       samples, ``model_agreement``
   * - R20
     - The model could not follow a mismatch sample: the sub-ADC deck's
       decision test sat 5 mV beyond the nominal thresholds and its ramps
       covered 73 mV to 127 mV, and the noise deck found no operating point
       on one sample.
     - moderate
     - The model finds its thresholds in a deck of its own
       (``model/subadc.sp``), two rising ramps 42 mV either side of +-100 mV
       in 2 mV steps, which reports a threshold only where the flip falls
       inside its ramp (``doc/notes/model-subadc-offset-range.md``). It
       takes 37 s of CPU at typical against 101 s for the ``subadc`` bench,
       which still serves the rows ``comparator_decision`` and
       ``subadc_threshold`` at the nominal corners. The noise deck carries
       ``rshunt`` of 10 Gohm on its floating plates and converges on every
       sample (``doc/notes/model-noise-operating-point.md``). On five
       samples at typical the thresholds ranged 96 mV to 106 mV and -108 mV
       to -98 mV, and ``make seeds`` printed ``agree_lsb`` on the nominal
       run and all five samples (``doc/burst-seeds.md``).
     - ``make seeds`` (``agree_lsb`` on every sample), ``model`` bench
   * - P1
     - The burst, wake and gain benches run on schematic cells. A 2 fF
       coupling from an OTA output to its summing node in the drawn OTA adds
       to both feedback capacitors, escapes averaging and costs 0.4 % of
       gain that no schematic run shows.
     - serious
     - The OTA and the capacitor array are drawn. Their ``layout`` keys make
       every bench of the models configuration simulate the extracted
       netlists at every corner and sample, and the array keeps every output
       plate away from the summing nodes behind vss shields (0.15 fF at most
       from a bottom plate to another capacitor's top, none to the other
       OTA's summing nodes). Magic extracts no coupling from an output of
       the drawn OTA to either of its inputs. The switch network is drawn as
       well, and each reset switch's own 15 fF to 18 fF across its strips
       from its OTA output to the summing node is balanced by an equal
       switch held off from the opposite output
       (``doc/notes/capswitch-reset-coupling.md``). With all six leaves
       drawn, every macro bench simulates their extractions.
     - every bench of ``signoff/leabit.toml`` on the extracted leaves,
       ``signoff run signoff/caparray.toml`` and
       ``signoff run signoff/capswitch.toml`` with the planted output lines
       of about 2.5 fF (escapes, a listed miss) and 6 fF (caught)
   * - P2
     - A receiver raises pd and stops the clock before two edges. A
       synchroniser that only shifts on the clock never raises ``pd_a``, and
       the analog supply draws over 1 mA between packets.
     - serious
     - pd sets both synchroniser stages at once and is released on the
       clock. ``pd_a`` clears every request, and phasegen gates the clock and
       holds every phase low in power-down.
     - ``sleep`` prints ``i_stop_ua`` with the clock stopped, held by the
       row ``sleep_clock_stopped``
   * - R21
     - On large residues the averaged gain fails 0.25 % at slow_cold (d = +1)
       and at ss, 1.14 V, 85 C (both signs).
     - serious
     - None; row 5 stands in ``signoff/pending``
       (``leabit:spec:gain_every_case``).
     - none; ``gain_cases`` runs at typical alone
