Design review findings
======================

The plan was reviewed before any circuit existed, and a second review of the
plan and the specification followed. Each finding below was worked as a
concrete failing case. The table gives the fix that the design carries, or the
reason there is none yet, and the run that covers the case. Runs named here
are benches of ``signoff/leabit.toml`` unless stated otherwise.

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
     - ``offset_mv`` of ``gain`` in the 20-sample mismatch run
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
     - A 0.2 mA bias with a wake boost on the OTA bias lines, measured with
       both OTAs as its load.
     - ``bias`` at slow_cold
   * - R6
     - Running the burst twice at each corner, and again for a fault that
       moves a model figure, does not fit 30 min of CI.
     - serious
     - One burst per corner. The model agreement is a figure of the burst
       bench, and the model-moving fault aims at ``sndr``.
     - CPU time of each bench in ``doc/cpu-time.md``, and the CI time
   * - R7
     - The wake time left out the pd synchroniser, which adds up to three
       clocks.
     - moderate
     - The first code arrives within 3 + W + 28 clocks. W = 10 gives about
       1.37 us.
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
   * - P1
     - The burst, wake and gain benches run on schematic cells. A 2 fF
       coupling from an OTA output to its summing node in the drawn OTA adds
       to both feedback capacitors, escapes averaging and costs 0.4 % of
       gain that no schematic run shows.
     - serious
     - Not built yet. Once the OTA and the capacitor array are drawn, their
       ``layout`` keys make every bench of the models configuration simulate
       the extracted netlists at every corner and sample.
     - listed in ``signoff/pending`` as ``extracted-core``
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
