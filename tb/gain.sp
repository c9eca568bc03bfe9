* Residue stage gain

.include tb/gain.inc

.end
