# Bias wake boost

The wake boost doubled the current and the diode width of the vbn and vbp lines for a
pulse of about 8 ns after pd fell, so the lines would keep their final voltage while
they slewed. Its switches took their gates from the very lines that it was meant to
slew, and those lines sit at their off rails when pd is released, so the boost never
conducted. With the constant-gm core alone, settling after pd release was 39 ns at
typical, 44 ns at slow_cold and 35 ns at fast_hot, the same with and without the
boost.

The boost was removed. The `bias` bench of the schematic, run at each corner after
the removal, gives the same settling times as with the boost to within 1 ns:

| Corner | pd release (ns) | supply ramp (ns) |
|---|---|---|
| typical | 58.8 | 67.3 |
| slow_cold | 76.7 | 84.9 |
| fast_hot | 45.1 | 62.8 |

Every pd release settles well inside 120 ns, which a wake count of 5 clocks
needs, so no boost is required for the wake-up stretch row. The time is set by the
start of the two reference loops, whose current overshoots before it settles.
