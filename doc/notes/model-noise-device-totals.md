# Device totals in the noise summary

The `.noise` run of `model/noise.sp` prints, for every device, its own noise terms
and a device total. For the kit's PSP transistors the device total does not follow
from its terms. At typical the reset switch `xres.xsw.xrt1nn` showed a total of
3.76 mV rms, while its terms added up to 19 uV and the whole sampled noise was
140.3 uV. A share computed from device totals would have named the switches the
main source by a factor of 30.

`model/params.tcl` therefore adds only the terms in power, and fails when their sum
differs from `onoise_total` by more than 5 %. At typical the terms gave 140.30 uV
against 140.30 uV. The switches then give 54.8 uV of it, the rppd resistors of the
bias 0.67 uV, and OTA1 in its reset loop most of the rest.
