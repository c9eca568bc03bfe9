* Residue stage gain with C2 skewed

* Skew C2 by 2 % on both sides
* Each kit capacitor of 10 fF sits across C2, so r = C2/C1 = 1.02 and phase A
* alone is 1 % high, while the average of A and H should keep its gain.
xskew_p xres.x1p xres.c2pb cap_cmim w=2.53u l=2.53u $ 1.5 fF/um2 plus its sidewall, 10 fF
xskew_n xres.x1n xres.c2nb cap_cmim w=2.53u l=2.53u

.include tb/gain.inc

.end
