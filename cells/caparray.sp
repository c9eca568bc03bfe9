* Residue capacitor array
.subckt caparray c1pt c1pb c2pt c2pb c3pt c3pb c4pt c4pb c1nt c1nb c2nt c2nb c3nt c3nb c4nt c4nb vss

* Unit of 9.08 um by 9.08 um, 0.125 pF at typical with its sidewall. Each
* capacitor takes four units placed for a common centroid in a 4 by 8 core:
*   row 1: 1p 2p 3p 4p 4n 3n 2n 1n
*   row 2: 2n 1n 4n 3n 3p 4p 1p 2p
*   row 3: 2p 1p 4p 3p 3n 4n 1n 2n
*   row 4: 1n 2n 3n 4n 4p 3p 2p 1p

* Place C1p
xc1p_r1c1 c1pt c1pb cap_cmim w=9.08u l=9.08u
xc1p_r2c7 c1pt c1pb cap_cmim w=9.08u l=9.08u
xc1p_r3c2 c1pt c1pb cap_cmim w=9.08u l=9.08u
xc1p_r4c8 c1pt c1pb cap_cmim w=9.08u l=9.08u

* Place C2p
xc2p_r1c2 c2pt c2pb cap_cmim w=9.08u l=9.08u
xc2p_r2c8 c2pt c2pb cap_cmim w=9.08u l=9.08u
xc2p_r3c1 c2pt c2pb cap_cmim w=9.08u l=9.08u
xc2p_r4c7 c2pt c2pb cap_cmim w=9.08u l=9.08u

* Place C3p
xc3p_r1c3 c3pt c3pb cap_cmim w=9.08u l=9.08u
xc3p_r2c5 c3pt c3pb cap_cmim w=9.08u l=9.08u
xc3p_r3c4 c3pt c3pb cap_cmim w=9.08u l=9.08u
xc3p_r4c6 c3pt c3pb cap_cmim w=9.08u l=9.08u

* Place C4p
xc4p_r1c4 c4pt c4pb cap_cmim w=9.08u l=9.08u
xc4p_r2c6 c4pt c4pb cap_cmim w=9.08u l=9.08u
xc4p_r3c3 c4pt c4pb cap_cmim w=9.08u l=9.08u
xc4p_r4c5 c4pt c4pb cap_cmim w=9.08u l=9.08u

* Place C1n
xc1n_r1c8 c1nt c1nb cap_cmim w=9.08u l=9.08u
xc1n_r2c2 c1nt c1nb cap_cmim w=9.08u l=9.08u
xc1n_r3c7 c1nt c1nb cap_cmim w=9.08u l=9.08u
xc1n_r4c1 c1nt c1nb cap_cmim w=9.08u l=9.08u

* Place C2n
xc2n_r1c7 c2nt c2nb cap_cmim w=9.08u l=9.08u
xc2n_r2c1 c2nt c2nb cap_cmim w=9.08u l=9.08u
xc2n_r3c8 c2nt c2nb cap_cmim w=9.08u l=9.08u
xc2n_r4c2 c2nt c2nb cap_cmim w=9.08u l=9.08u

* Place C3n
xc3n_r1c6 c3nt c3nb cap_cmim w=9.08u l=9.08u
xc3n_r2c4 c3nt c3nb cap_cmim w=9.08u l=9.08u
xc3n_r3c5 c3nt c3nb cap_cmim w=9.08u l=9.08u
xc3n_r4c3 c3nt c3nb cap_cmim w=9.08u l=9.08u

* Place C4n
xc4n_r1c5 c4nt c4nb cap_cmim w=9.08u l=9.08u
xc4n_r2c3 c4nt c4nb cap_cmim w=9.08u l=9.08u
xc4n_r3c6 c4nt c4nb cap_cmim w=9.08u l=9.08u
xc4n_r4c4 c4nt c4nb cap_cmim w=9.08u l=9.08u

* Tie the dummy ring to vss (rows 0 and 5, columns 0 and 9)
xd_r0c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c1 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c2 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c3 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c4 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c5 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c6 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c7 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c8 vss vss cap_cmim w=9.08u l=9.08u
xd_r0c9 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c1 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c2 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c3 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c4 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c5 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c6 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c7 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c8 vss vss cap_cmim w=9.08u l=9.08u
xd_r5c9 vss vss cap_cmim w=9.08u l=9.08u
xd_r1c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r2c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r3c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r4c0 vss vss cap_cmim w=9.08u l=9.08u
xd_r1c9 vss vss cap_cmim w=9.08u l=9.08u
xd_r2c9 vss vss cap_cmim w=9.08u l=9.08u
xd_r3c9 vss vss cap_cmim w=9.08u l=9.08u
xd_r4c9 vss vss cap_cmim w=9.08u l=9.08u

.ends caparray
