# Delay cell polarity

The first `pg_delay` had a driver, the RC, a sense inverter and an output inverter,
which is three inversions. In the first typical run of the `phasegen` bench every
main phase after track rose a whole clock late, because the cell inverted and both
the main phase hold and the interlock flags took the wrong polarity. The output
inverter was removed, so the cell is non-inverting with the driver and the sense
inverter only.
