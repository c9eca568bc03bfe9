# Gain bench operating point at slow_cold

The gain bench starts from a DC operating point with the stage tracking and every
OTA in reset.

## What failed

At slow_cold every run stopped before the transient. Gmin stepping, source stepping
and the transient operating point all failed, first with trouble on the clock node
and later on `vrefp`. The phase generator with its request buffers failed alone as
well when driven from the gain bench, although its own bench converged. Many nodes
of the stage have no DC path at all in tracking (the C3 and C4 plates and the
refresh capacitors of the CMFB), which leaves the matrix close to singular.

## Fix

The bench gives every phase line its tracking level as a `.nodeset` guess and adds
`.option rshunt=1e12`, which ties each node to ground through 1 Tohm. Neither alone
was enough. The operating point now converges by gmin stepping in a few seconds at
slow_cold. The shunts move a 1 pF node by less than 1 uV over the run, but they
also start every floating refresh capacitor at 0 V, which is close to where a
capacitor would sit after a long power-down.
