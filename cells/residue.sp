* Residue stage
.subckt residue vdd vss vinp vinn o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbp vbpc vcmfb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b
+ dacp dacn init initb pd

* Amplify with OTA1
xota1 vdd vss x1p x1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb pa pab ps psb init initb pd ota

* Average with OTA2
xota2 vdd vss x2p x2n o2p o2n vcm vbn vbnc vbp vbpc vcmfb ps psb pa pab init initb pd ota

* Switch the plates
xsw vdd vss vinp vinn o1p o1n x1p x1n o2p o2n x2p x2n vrefp vrefn vcm
+ c1pb c2pb c3pt c3pb c4pt c4pb c1nb c2nb c3nt c3nb c4nt c4nb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b dacp dacn
+ capswitch

* Place the capacitors
xcap x1p c1pb x1p c2pb c3pt c3pb c4pt c4pb x1n c1nb x1n c2nb c3nt c3nb c4nt c4nb vss caparray

* Decouple the references at the stage
* The DAC switches draw their charge from here, and without it a reference pin
* holds only switch junctions behind its source impedance.
xdec_refp vrefp vss cap_cmim w=25u l=25u $ about 1 pF
xdec_refn vrefn vss cap_cmim w=25u l=25u $ about 1 pF
xdec_cm vcm vss cap_cmim w=25u l=25u $ about 1 pF

* Load the long nets
* The summing nodes are wired inside the drawn array and switch network, whose
* extractions carry them. The loads below stand for the OTA outputs' runs from
* each OTA to the network's pins, and o1's on to the sub-ADC mux.
xw_o1p o1p vss cparasitic c=30f
xw_o1n o1n vss cparasitic c=30f
xw_o2p o2p vss cparasitic c=25f
xw_o2n o2n vss cparasitic c=25f

.ends residue
