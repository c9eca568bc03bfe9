* Leabit analog macro
.subckt leabit vdd vss vinp vinn vrefp vrefn vcm clk pd trk s a h cmp_en dacp dacn init initb dh dl

* Bias
xbias vdd vss pd vbn vbnc vbp vbpc vcmfb vbsa bias

* Phases
xphase vdd vss clk pd trk s a h cmp_en
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b strobe
+ phasegen

* Residue stage
xres vdd vss vinp vinn o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbp vbpc vcmfb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b
+ dacp dacn init initb pd
+ residue

* Sub-ADC
xsub vdd vss vinp vinn o1p o1n ptrk ptrkb ph phb vrefp vrefn vcm strobe pd vbsa dh dl subadc

* Wire loads between the blocks
* The drawn switch network carries the phase lines across itself, so each
* phase line keeps about 60 um from the phase generator's pins to the
* network's, and ptrk and ph run on to the sub-ADC's mux. Bias lines run about
* 100 um to each OTA.
xw_ptrk ptrk vss cparasitic c=15f
xw_ptrkb ptrkb vss cparasitic c=15f
xw_ptrke ptrke vss cparasitic c=8f
xw_ptrkeb ptrkeb vss cparasitic c=8f
xw_pa pa vss cparasitic c=8f
xw_pab pab vss cparasitic c=8f
xw_pae pae vss cparasitic c=8f
xw_paeb paeb vss cparasitic c=8f
xw_ph ph vss cparasitic c=15f
xw_phb phb vss cparasitic c=15f
xw_phe phe vss cparasitic c=8f
xw_pheb pheb vss cparasitic c=8f
xw_ps ps vss cparasitic c=8f
xw_psb psb vss cparasitic c=8f
xw_pse pse vss cparasitic c=8f
xw_pseb pseb vss cparasitic c=8f
xw_pr2 pr2 vss cparasitic c=8f
xw_pr2b pr2b vss cparasitic c=8f
xw_strobe strobe vss cparasitic c=10f
xw_vbn vbn vss cparasitic c=20f
xw_vbnc vbnc vss cparasitic c=20f
xw_vbp vbp vss cparasitic c=20f
xw_vbpc vbpc vss cparasitic c=20f
xw_vcmfb vcmfb vss cparasitic c=20f
xw_vbsa vbsa vss cparasitic c=20f
xw_o1p o1p vss cparasitic c=10f
xw_o1n o1n vss cparasitic c=10f
.ends leabit
