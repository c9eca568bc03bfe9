# Early top switches of C3 and C4

C3 and C4 take their sample when their top switch to x2 opens on the falling edge
of `pae` or `phe`. At that instant the bottom plate still hangs on o1 through its
phase switch, so the channel charge of the top switch splits between x2 and the
capacitor. The split follows the resistance of the bottom switch, which depends on
the level of o1, so part of the charge is signal dependent and shows up as gain
error rather than offset.

## What failed

With 20 um top switches the typical gain run gave err_pct = 0.169 % against
err_a_pct = 0.073 %. A run with a behavioural OTA of fixed gain isolated the switch
network. With the phase generator's own edges (about 100 ps) it gave 0.197 % at
typical and 0.305 % at fast_hot, and with slow behavioural phase edges it gave
0.113 % at typical, close to the finite-gain figure of that OTA. The differential
voltage on C3 read in S was 0.06 % below the value it held before the `pae` edge.

| Top switch | typical | fast_hot |
|---|---|---|
| 20 um | 0.197 % | 0.305 % |
| 10 um | 0.139 % | 0.208 % |
| 6 um | 0.118 % | 0.163 % |

The table gives err_pct with the behavioural OTA and the phase generator cell.

## Fix

The top switches went to 10 um in one finger. A 6 um switch cuts the error further,
but by estimate it leaves 3.7 ns of sampling time constant at slow_cold, where the
top plate sits near 0.6 V and the gate is weakest. With the OTA cells the typical
figure fell from 0.169 % to 0.124 % and the fast_hot figure from 0.450 % to 0.341 %.
The slow_cold figure rose from 0.211 % to 0.386 %. In that run OTA1 works with its
output common mode near 0.75 V and settles slowly, and with the behavioural OTA the
same change moved slow_cold only from 0.177 % to 0.185 %. A slower fall of the
early phases would reduce the injection error further.

The early phases now fall as ramps of about 0.4 ns from the phase generator, and
the top switches are 20 um in two fingers, with 1.7 kohm at slow_cold. Together with
wider bottom switches (`capswitch-sampling-switches.md`) the gain runs give 0.097 %
at typical, 0.084 % at slow_cold and 0.069 % at fast_hot. The wider gates also slow
the ramps, because the early drivers of pae and phe were sized for 45 fF of line load.
