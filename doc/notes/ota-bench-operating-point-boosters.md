# ota bench operating point with the cascoded booster mirrors

## What failed

Once the booster mirrors were cascoded, the first `.op` of the `ota` bench at
typical failed gmin and source stepping and fell back to a transient
operating point, which left both outputs of OTA1 at 0.92 V (`ocm_error_mv`
of 322 mV, schematic). At slow_cold the operating points of the +-0.4 V gains
failed in the same way, and the loop measures that follow found nothing.

## Fix

The bench sets `.nodeset` values on the booster and cascode nodes of both OTAs
(gnp, gpp, sp, fp, bndp, bnop, vbc and their partners), near their levels at
typical. Every operating point of the bench then converges directly at every
corner and crossing that was run.
