# Ladder power-down switches

The ladder is eight 2.5 kohm rppd units between vrefp and vrefn, with a PMOS at the
top and an NMOS at the bottom that open in power-down. The first switches were 4 um
and 2 um wide. An operating point at typical put the taps 89 mV apart instead of
100 mV, because the switches had 1.1 kohm to 1.35 kohm at their reference levels. They are now
40 um and 16 um, and the taps sit 98.4 mV apart. The rest of the shortfall is the
50 ohm reference resistance of the bench together with the switches.
