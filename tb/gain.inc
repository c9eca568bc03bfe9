* Residue stage gain bench

.include cells/residue.sp

.param tclk=33.333n
* Start the clock 300 ns after power-up
* At slow_cold the OTAs settle for longer than four clocks after the supply
* ramp, and a first A at 138 ns read Va 1.8 mV low.
.param tstart=305n
.param treq=0.3n
.param tswap={tstart + 6*tclk + 2n}
.param tstop={tstart + 13*tclk + 5n}

* Clock n rises at tstart + n tclk. Each level tracks first, then runs A, H and S:
*   +180 mV: track 0 to 3 (cmfb_init in 0 and 1), A 4, H 5, S 6
*   -180 mV: track 7 to 9, A 10, H 11, S 12
* The strobe request follows the last tracking clock and every H.
.param e2={tstart + 2*tclk + treq}
.param e3={tstart + 3*tclk + treq}
.param e4={tstart + 4*tclk + treq}
.param e5={tstart + 5*tclk + treq}
.param e6={tstart + 6*tclk + treq}
.param e7={tstart + 7*tclk + treq}
.param e9={tstart + 9*tclk + treq}
.param e10={tstart + 10*tclk + treq}
.param e11={tstart + 11*tclk + treq}
.param e12={tstart + 12*tclk + treq}
.param e13={tstart + 13*tclk + treq}
.param tr=100p

* Ramp the supplies from zero
* The run starts from all nodes at 0 V (uic), as the macro benches do, because
* the operating point of the stage converged only through ngspice's transient
* fallback and failed on two mismatch samples.
vdd vdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* Drive the references and VCM through 50 ohm
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.4
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Drive the clock through 50 ohm with 200 ps edges
vclk clk_src 0 pulse(0 {dvdd} {tstart} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_src clk 50

* Drive +180 mV, then -180 mV, through 100 ohm per side with 200 ps edges
* The swap falls in the first S, while both input switches are open.
vinp_src inp_src 0 pwl(0 0.69 {tswap} 0.69 {tswap + 200p} 0.51)
vinn_src inn_src 0 pwl(0 0.51 {tswap} 0.51 {tswap + 200p} 0.69)
rinp inp_src vinp 100
rinn inn_src vinn 100

* Request the phases 0.3 ns after each rising edge
vtrk trk_l 0 pwl(0 0 20n {dvdd} {e4} {dvdd} {e4 + tr} 0 {e7} 0 {e7 + tr} {dvdd} {e10} {dvdd} {e10 + tr} 0)
va a_l 0 pwl(0 0 {e4} 0 {e4 + tr} {dvdd} {e5} {dvdd} {e5 + tr} 0
+ {e10} 0 {e10 + tr} {dvdd} {e11} {dvdd} {e11 + tr} 0)
vh h_l 0 pwl(0 0 {e5} 0 {e5 + tr} {dvdd} {e6} {dvdd} {e6 + tr} 0
+ {e11} 0 {e11 + tr} {dvdd} {e12} {dvdd} {e12 + tr} 0)
vs s_l 0 pwl(0 0 {e6} 0 {e6 + tr} {dvdd} {e7} {dvdd} {e7 + tr} 0
+ {e12} 0 {e12 + tr} {dvdd} {e13} {dvdd} {e13 + tr} 0)
vcmp cmp_l 0 pwl(0 0 {e3} 0 {e3 + tr} {dvdd} {e4} {dvdd} {e4 + tr} 0
+ {e5} 0 {e5 + tr} {dvdd} {e6} {dvdd} {e6 + tr} 0
+ {e9} 0 {e9 + tr} {dvdd} {e10} {dvdd} {e10 + tr} 0
+ {e11} 0 {e11 + tr} {dvdd} {e12} {dvdd} {e12 + tr} 0)
vinit init_l 0 pwl(0 0 20n {dvdd} {e2} {dvdd} {e2 + tr} 0)
vdac dac_l 0 0
vpd pd_l 0 0

* Buffer the requests on dvdd
xbuf_trk trk trk_l dvdd 0 sg13g2_buf_4
xbuf_a a a_l dvdd 0 sg13g2_buf_4
xbuf_h h h_l dvdd 0 sg13g2_buf_4
xbuf_s s s_l dvdd 0 sg13g2_buf_4
xbuf_cmp cmp_en cmp_l dvdd 0 sg13g2_buf_4
xbuf_init init init_l dvdd 0 sg13g2_buf_4
xinv_init initb init_l dvdd 0 sg13g2_inv_4
xbuf_dacp dacp dac_l dvdd 0 sg13g2_buf_4
xbuf_dacn dacn dac_l dvdd 0 sg13g2_buf_4
xbuf_pd pd pd_l dvdd 0 sg13g2_buf_4

* Build the stage under test
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xphase vdd 0 clk pd trk s a h cmp_en
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b strobe
+ phasegen
xres vdd 0 vinp vinn o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbp vbpc vcmfb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b
+ dacp dacn init initb pd
+ residue

* Load the phase and bias lines with their wires
xw_ptrk ptrk 0 cparasitic c=15f
xw_ptrkb ptrkb 0 cparasitic c=15f
xw_ptrke ptrke 0 cparasitic c=15f
xw_ptrkeb ptrkeb 0 cparasitic c=15f
xw_pa pa 0 cparasitic c=15f
xw_pab pab 0 cparasitic c=15f
xw_pae pae 0 cparasitic c=15f
xw_paeb paeb 0 cparasitic c=15f
xw_ph ph 0 cparasitic c=15f
xw_phb phb 0 cparasitic c=15f
xw_phe phe 0 cparasitic c=15f
xw_pheb pheb 0 cparasitic c=15f
xw_ps ps 0 cparasitic c=15f
xw_psb psb 0 cparasitic c=15f
xw_pse pse 0 cparasitic c=15f
xw_pseb pseb 0 cparasitic c=15f
xw_pr2 pr2 0 cparasitic c=15f
xw_pr2b pr2b 0 cparasitic c=15f
xw_vbn vbn 0 cparasitic c=20f
xw_vbnc vbnc 0 cparasitic c=20f
xw_vbp vbp 0 cparasitic c=20f
xw_vbpc vbpc 0 cparasitic c=20f
xw_vcmfb vcmfb 0 cparasitic c=20f

* Load the stage as the sub-ADC would
* Its input mux hangs on o1 and on ptrk and ph, and its two comparators on the
* strobe. The estimates include the wires.
xsub_o1p o1p 0 cparasitic c=20f
xsub_o1n o1n 0 cparasitic c=20f
xsub_ptrk ptrk 0 cparasitic c=40f
xsub_ptrkb ptrkb 0 cparasitic c=40f
xsub_ph ph 0 cparasitic c=40f
xsub_phb phb 0 cparasitic c=40f
xsub_strobe strobe 0 cparasitic c=60f

* Limit the step to 1 ns
* Against a 50 ps step at typical this moved err_pct by 0.0007 % and cut the
* run from 153 s to 85 s.
.tran 1n {tstop} uic

.control
set num_threads=1
save o1p o1n o2p o2n pae pse
echo "gain: running 13 clocks"
run

* Find the sampling edges
* C3 takes Va when pae falls and C1 and C2 take o2 when pse falls. The outputs
* are read 0.5 ns before each edge, because the edge itself kicks them by about
* 1 mV after the charge is already stored.
echo "gain: measuring"
let t_a_pos = -999
let t_a_neg = -999
let t_s_pos = -999
let t_s_neg = -999
meas tran t_a_pos when v(pae)=0.5 fall=1
meas tran t_a_neg when v(pae)=0.5 fall=2
meas tran t_s_pos when v(pse)=0.5 fall=1
meas tran t_s_neg when v(pse)=0.5 fall=2

* Read Va and o2 before the edges
let va_pos = -999
let va_neg = -999
let o2_pos = -999
let o2_neg = -999
let o1d = v(o1p) - v(o1n)
let o2d = v(o2p) - v(o2n)
if (t_a_pos gt 0) & (t_a_neg gt 0) & (t_s_pos gt 0) & (t_s_neg gt 0)
  let t_read = t_a_pos - 0.5n
  meas tran va_pos find o1d at=$&t_read
  let t_read = t_a_neg - 0.5n
  meas tran va_neg find o1d at=$&t_read
  let t_read = t_s_pos - 0.5n
  meas tran o2_pos find o2d at=$&t_read
  let t_read = t_s_neg - 0.5n
  meas tran o2_neg find o2d at=$&t_read
end

* Report only from measures that hit
if (va_pos eq -999) | (va_neg eq -999) | (o2_pos eq -999) | (o2_neg eq -999)
  echo "gain: a measure failed, no figures"
else
  let gain_s = (o2_pos - o2_neg)/0.36
  let gain_a = (va_pos - va_neg)/0.36
  let err = 100*abs(gain_s/2 - 1)
  let err_a = 100*abs(gain_a/2 - 1)
  let offset = 1000*(o2_pos + o2_neg)/4
  echo "err_pct = $&err"
  echo "err_a_pct = $&err_a"
  echo "offset_mv = $&offset"
end
.endc
