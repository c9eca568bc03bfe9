# Operating point at slow_cold

The `phasegen` bench stopped at slow_cold with "Transient op failed, timestep too
small" after gmin and source stepping had both failed. The first plain Newton pass
diverged, every node (the clock input included) held NaN, and no stepping method could
start from there. The same deck converged at typical and fast_hot.

The bench sets `.option noopiter`, which skips the plain pass and starts with gmin
stepping. That converges at all three corners.

The failure follows the rppd model. With each rppd in the delay and idle cells
replaced by a plain resistor of about the same value, the phase generator driven from
the gain bench sources converged at slow_cold without help, and with rppd it failed,
with the model warning that the voltage from the resistor body to its substrate
terminal exceeded its limit. With the gated rails the awake operating point of the
`phasegen` bench converges at slow_cold even without `noopiter`, but the power-down
one and the one driven from the gain bench still need help. No change inside the cell
was found that removes the need, so a deck that contains `phasegen` should set
`noopiter` or give the phase lines a `.nodeset`.
