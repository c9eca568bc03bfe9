# Operating point at slow_cold

The `phasegen` bench stopped at slow_cold with "Transient op failed, timestep too
small" after gmin and source stepping had both failed. The first plain Newton pass
diverged, every node (the clock input included) held NaN, and no stepping method
could start from there. The same deck converged at typical and fast_hot, and it also
converged at slow_cold with the resistor corner set to typical, so the failure is
marginal rather than a wrong circuit.

The bench sets `.option noopiter`, which skips the plain pass and starts with gmin
stepping. That converges at all three corners. Note that a larger deck that contains
`phasegen` can meet the same failure at slow_cold, and the same option is the first
thing to try.
