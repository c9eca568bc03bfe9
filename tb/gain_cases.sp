* Residue stage gain, every case

.include tb/gain_cases.inc

.end
