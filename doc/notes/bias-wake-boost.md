# Bias wake boost

The wake boost doubles the current and the diode width of the vbn and vbp lines for a
short pulse after pd falls, so the lines keep their final voltage while they slew.
With a pulse of about 30 ns the pd release in the bias bench settled in 64 ns at
typical, against 39 ns with the boost disabled. The lines slew within about 10 ns, so
a longer pulse only adds a second settling step when it ends. The delay resistor was
cut from 150 um to 50 um, which shortens the pulse to about 8 ns.

With the constant-gm core alone, settling after pd release was 39 ns at typical,
44 ns at slow_cold and 35 ns at fast_hot. The boost showed no measurable gain over a
disabled boost, and the remaining time was set by the start-up of the core, whose
current overshoots before it settles. With the second reference loop
(`bias-reference-spread.md`) it is 61 ns at typical, 89 ns at slow_cold and 37 ns at
fast_hot, because both loops have to start. Start-up after a supply ramp at slow_cold
is open (`bias-startup-deadlock.md`).
