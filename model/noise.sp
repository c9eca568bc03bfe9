* Sampled noise of the tracking network

.include cells/residue.sp

* Supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* References and VCM through 50 ohm
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.4
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Input through 100 ohm per side
vinp_src inp_src 0 dc 0.6 ac 1
rinp inp_src vinp 100
vinn_src inn_src 0 0.6
rinn inn_src vinn 100

* Hold the requests on dvdd through the logic buffers
* Track: OTA1 and OTA2 in reset, C1 and C2 on the input.
vl_ptrk l_ptrk 0 {dvdd}
vl_ptrkb l_ptrkb 0 0
vl_ptrke l_ptrke 0 {dvdd}
vl_ptrkeb l_ptrkeb 0 0
vl_pa l_pa 0 0
vl_pab l_pab 0 {dvdd}
vl_pae l_pae 0 0
vl_paeb l_paeb 0 {dvdd}
vl_ph l_ph 0 0
vl_phb l_phb 0 {dvdd}
vl_phe l_phe 0 0
vl_pheb l_pheb 0 {dvdd}
vl_ps l_ps 0 0
vl_psb l_psb 0 {dvdd}
vl_pse l_pse 0 0
vl_pseb l_pseb 0 {dvdd}
vl_pr2 l_pr2 0 {dvdd}
vl_pr2b l_pr2b 0 0
vl_dacp l_dacp 0 0
vl_dacn l_dacn 0 0
vl_init l_init 0 0
vl_initb l_initb 0 {dvdd}
vl_pd l_pd 0 0
xbuf_ptrk ptrk l_ptrk dvdd 0 sg13g2_buf_4
xbuf_ptrkb ptrkb l_ptrkb dvdd 0 sg13g2_buf_4
xbuf_ptrke ptrke l_ptrke dvdd 0 sg13g2_buf_4
xbuf_ptrkeb ptrkeb l_ptrkeb dvdd 0 sg13g2_buf_4
xbuf_pa pa l_pa dvdd 0 sg13g2_buf_4
xbuf_pab pab l_pab dvdd 0 sg13g2_buf_4
xbuf_pae pae l_pae dvdd 0 sg13g2_buf_4
xbuf_paeb paeb l_paeb dvdd 0 sg13g2_buf_4
xbuf_ph ph l_ph dvdd 0 sg13g2_buf_4
xbuf_phb phb l_phb dvdd 0 sg13g2_buf_4
xbuf_phe phe l_phe dvdd 0 sg13g2_buf_4
xbuf_pheb pheb l_pheb dvdd 0 sg13g2_buf_4
xbuf_ps ps l_ps dvdd 0 sg13g2_buf_4
xbuf_psb psb l_psb dvdd 0 sg13g2_buf_4
xbuf_pse pse l_pse dvdd 0 sg13g2_buf_4
xbuf_pseb pseb l_pseb dvdd 0 sg13g2_buf_4
xbuf_pr2 pr2 l_pr2 dvdd 0 sg13g2_buf_4
xbuf_pr2b pr2b l_pr2b dvdd 0 sg13g2_buf_4
xbuf_dacp dacp l_dacp dvdd 0 sg13g2_buf_4
xbuf_dacn dacn l_dacn dvdd 0 sg13g2_buf_4
xbuf_init init l_init dvdd 0 sg13g2_buf_4
xbuf_initb initb l_initb dvdd 0 sg13g2_buf_4
xbuf_pd pd l_pd dvdd 0 sg13g2_buf_4
* Stage with both OTAs in reset
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xres vdd 0 vinp vinn o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbp vbpc vcmfb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b
+ dacp dacn init initb pd
+ residue

* Hold the CMFB nodes at DC
* The switched-capacitor CMFB has no DC path with its refresh switches open. A
* bench-only servo sets cmc through 1 GH until the output common mode equals
* vcm, and it is open at every frequency of the noise run.
esv1 sv1 0 vol='v(vcmfb) + max(-0.3, min(0.3, 5*(0.5*(v(o1p)+v(o1n)) - v(vcm))))'
lsv1 sv1 xres.xota1.cmc 1e9
esv2 sv2 0 vol='v(vcmfb) + max(-0.3, min(0.3, 5*(0.5*(v(o2p)+v(o2n)) - v(vcm))))'
lsv2 sv2 xres.xota2.cmc 1e9

* Form the sampled differential voltage
* Each side holds the mean of its two bottom plates less its summing node,
* the voltage whose charge on C1 and C2 is frozen when tracking ends.
esum1 n1 0 xres.c1pb xres.x1p 0.5
esum2 n2 n1 xres.c2pb xres.x1p 0.5
esum3 n3 n2 xres.x1n xres.c1nb 0.5
esum4 sample n3 xres.x1n xres.c2nb 0.5

* Tie every node to ground through 10 Gohm
* In tracking the plates of C3 and C4 and the CMFB capacitors of both OTAs float
* behind open switches. Newton then failed on the operating point, and the
* transient fallback left the servo inductors without current, so the outputs
* sat at 0.51 V and mismatch samples 1 and 5 found no point at all. The shunts
* carry no noise.
.option rshunt=1e10

.control
set num_threads=1
echo "noise: tracking network"
noise v(sample) vinp_src dec 10 1k 100g 1
print all
.endc
.end
