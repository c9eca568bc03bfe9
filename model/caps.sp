* Stage capacitances and summing-node loads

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
vinp_src inp_src 0 0.6
rinp inp_src vinp 100
vinn_src inn_src 0 0.6
rinn inn_src vinn 100

* Hold the requests on dvdd through the logic buffers
* Phase A with d = 0: C1 closed around OTA1, C2 on vcm, C3 on o1.
vl_ptrk l_ptrk 0 0
vl_ptrkb l_ptrkb 0 {dvdd}
vl_ptrke l_ptrke 0 0
vl_ptrkeb l_ptrkeb 0 {dvdd}
vl_pa l_pa 0 {dvdd}
vl_pab l_pab 0 0
vl_pae l_pae 0 {dvdd}
vl_paeb l_paeb 0 0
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
* Stage with both OTAs biased
* The OTA outputs and the summing nodes are held at vcm by sources, so each
* summing node sees its own capacitors, the array's wiring, the switches and
* the OTA input pair with every other node at AC ground.
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xres vdd 0 vinp vinn o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbp vbpc vcmfb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b
+ dacp dacn init initb pd
+ residue
vo1p o1p 0 0.6
vo1n o1n 0 0.6
vo2p o2p 0 0.6
vo2n o2n 0 0.6
vx1p xres.x1p 0 dc 0.6 ac 0
vx1n xres.x1n 0 dc 0.6 ac 0 180
vx2p xres.x2p 0 dc 0.6 ac 0
vx2n xres.x2n 0 dc 0.6 ac 0 180

* Array alone, wired as in the stage
* The tops of C1 and C2 of a side form one summing node, and so do the tops of
* C3 and C4 once they are flipped.
xarray t1p b1p t1p b2p t2p b3p t2p b4p t1n b1n t1n b2n t2n b3n t2n b4n 0 caparray
vt1p t1p 0 0.6
vt1n t1n 0 0.6
vt2p t2p 0 0.6
vt2n t2n 0 0.6
vb1p b1p 0 dc 0.6 ac 0
vb2p b2p 0 dc 0.6 ac 0
vb3p b3p 0 dc 0.6 ac 0
vb4p b4p 0 dc 0.6 ac 0
vb1n b1n 0 dc 0.6 ac 0
vb2n b2n 0 dc 0.6 ac 0
vb3n b3n 0 dc 0.6 ac 0
vb4n b4n 0 dc 0.6 ac 0

.control
set num_threads=1

* Keep the logic high level for phase S
op
let level = v(dvdd)
set high = "$&level"

* Read each capacitor from its bottom plate to its summing node
* A figure is printed as soon as it is found, because each analysis starts a
* new plot.
echo "caps: capacitors of the array"
alter vb1p acmag=1
ac lin 1 1meg 1meg
let c1p = abs(imag(i(vt1p)))/(2*pi*1e6)*1e12
echo "c1p_pf = $&c1p"
alter vb1p acmag=0
alter vb2p acmag=1
ac lin 1 1meg 1meg
let c2p = abs(imag(i(vt1p)))/(2*pi*1e6)*1e12
echo "c2p_pf = $&c2p"
alter vb2p acmag=0
alter vb3p acmag=1
ac lin 1 1meg 1meg
let c3p = abs(imag(i(vt2p)))/(2*pi*1e6)*1e12
echo "c3p_pf = $&c3p"
alter vb3p acmag=0
alter vb4p acmag=1
ac lin 1 1meg 1meg
let c4p = abs(imag(i(vt2p)))/(2*pi*1e6)*1e12
echo "c4p_pf = $&c4p"
alter vb4p acmag=0
alter vb1n acmag=1
ac lin 1 1meg 1meg
let c1n = abs(imag(i(vt1n)))/(2*pi*1e6)*1e12
echo "c1n_pf = $&c1n"
alter vb1n acmag=0
alter vb2n acmag=1
ac lin 1 1meg 1meg
let c2n = abs(imag(i(vt1n)))/(2*pi*1e6)*1e12
echo "c2n_pf = $&c2n"
alter vb2n acmag=0
alter vb3n acmag=1
ac lin 1 1meg 1meg
let c3n = abs(imag(i(vt2n)))/(2*pi*1e6)*1e12
echo "c3n_pf = $&c3n"
alter vb3n acmag=0
alter vb4n acmag=1
ac lin 1 1meg 1meg
let c4n = abs(imag(i(vt2n)))/(2*pi*1e6)*1e12
echo "c4n_pf = $&c4n"
alter vb4n acmag=0

* Drive the summing nodes of OTA1 in phase A, differentially
echo "caps: summing nodes of OTA1 in phase A"
alter vx1p acmag=0.5
alter vx1n acmag=0.5
ac lin 1 1meg 1meg
let sum1p = abs(imag(i(vx1p)))/(2*pi*1e6)/0.5*1e12
echo "sum1p_pf = $&sum1p"
let sum1n = abs(imag(i(vx1n)))/(2*pi*1e6)/0.5*1e12
echo "sum1n_pf = $&sum1n"
alter vx1p acmag=0
alter vx1n acmag=0

* Switch to phase S and drive the summing nodes of OTA2
echo "caps: summing nodes of OTA2 in phase S"
alter vl_ptrkb dc=$high
alter vl_ptrkeb dc=$high
alter vl_pa dc=0
alter vl_pae dc=0
alter vl_pab dc=$high
alter vl_paeb dc=$high
alter vl_ps dc=$high
alter vl_pse dc=$high
alter vl_psb dc=0
alter vl_pseb dc=0
alter vl_pr2 dc=0
alter vl_pr2b dc=$high
alter vx2p acmag=0.5
alter vx2n acmag=0.5
ac lin 1 1meg 1meg
let sum2p = abs(imag(i(vx2p)))/(2*pi*1e6)/0.5*1e12
echo "sum2p_pf = $&sum2p"
let sum2n = abs(imag(i(vx2n)))/(2*pi*1e6)/0.5*1e12
echo "sum2n_pf = $&sum2n"

.endc
.end
