* Residue stage gain over chained cycles

.include cells/residue.sp

.param tclk=33.333n
* Start the clock 300 ns after power-up
* At slow_cold the OTAs settle for longer than four clocks after the supply
* ramp, and a first A at 138 ns read Va 1.8 mV low.
.param tstart=305n
.param treq=0.3n
.param tr=100p
.param tstop={tstart + 26*tclk + 5n}
.func e(n) {tstart + n*tclk + treq}

* Clock n rises at tstart + n tclk, and each request follows it by treq.
* Cycle 1 takes a zero input and gives the offsets. Cycles 2 to 7 run as the
* converter does, each sampling the o2 of the cycle before, from one tracked
* input of 110 mV (x = 0.275 of Vr). Their residues cover every d at two sizes,
* above and below the input error at which an OTA cascode cuts off.
*   cycle      1    2     3     4     5     6     7
*   d          0    0    +1     0    +1    -1    -1
*   x out      0  0.55  0.1   0.2  -0.6  -0.2   0.6
*   A H S    4-6  8-10 11-13 14-16 17-19 20-22 23-25
* Tracking runs in clocks 0 to 3 (cmfb_init in 0 and 1) and in clock 7. The
* strobe request follows the last tracking clock and every H.
.param tswap={tstart + 5*tclk + 2n}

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

* Drive 0 V, then +110 mV, through 100 ohm per side with 200 ps edges
* The step falls in the H of cycle 1, while both input switches are open.
vinp_src inp_src 0 pwl(0 0.6 {tswap} 0.6 {tswap + 200p} 0.655)
vinn_src inn_src 0 pwl(0 0.6 {tswap} 0.6 {tswap + 200p} 0.545)
rinp inp_src vinp 100
rinn inn_src vinn 100

* Request the phases
vtrk trk_l 0 pwl(0 0 20n {dvdd} {e(4)} {dvdd} {e(4) + tr} 0 {e(7)} 0 {e(7) + tr} {dvdd}
+ {e(8)} {dvdd} {e(8) + tr} 0)
va a_l 0 pwl(0 0 {e(4)} 0 {e(4) + tr} {dvdd} {e(5)} {dvdd} {e(5) + tr} 0
+ {e(8)} 0 {e(8) + tr} {dvdd} {e(9)} {dvdd} {e(9) + tr} 0
+ {e(11)} 0 {e(11) + tr} {dvdd} {e(12)} {dvdd} {e(12) + tr} 0
+ {e(14)} 0 {e(14) + tr} {dvdd} {e(15)} {dvdd} {e(15) + tr} 0
+ {e(17)} 0 {e(17) + tr} {dvdd} {e(18)} {dvdd} {e(18) + tr} 0
+ {e(20)} 0 {e(20) + tr} {dvdd} {e(21)} {dvdd} {e(21) + tr} 0
+ {e(23)} 0 {e(23) + tr} {dvdd} {e(24)} {dvdd} {e(24) + tr} 0)
vh h_l 0 pwl(0 0 {e(5)} 0 {e(5) + tr} {dvdd} {e(6)} {dvdd} {e(6) + tr} 0
+ {e(9)} 0 {e(9) + tr} {dvdd} {e(10)} {dvdd} {e(10) + tr} 0
+ {e(12)} 0 {e(12) + tr} {dvdd} {e(13)} {dvdd} {e(13) + tr} 0
+ {e(15)} 0 {e(15) + tr} {dvdd} {e(16)} {dvdd} {e(16) + tr} 0
+ {e(18)} 0 {e(18) + tr} {dvdd} {e(19)} {dvdd} {e(19) + tr} 0
+ {e(21)} 0 {e(21) + tr} {dvdd} {e(22)} {dvdd} {e(22) + tr} 0
+ {e(24)} 0 {e(24) + tr} {dvdd} {e(25)} {dvdd} {e(25) + tr} 0)
vs s_l 0 pwl(0 0 {e(6)} 0 {e(6) + tr} {dvdd} {e(7)} {dvdd} {e(7) + tr} 0
+ {e(10)} 0 {e(10) + tr} {dvdd} {e(11)} {dvdd} {e(11) + tr} 0
+ {e(13)} 0 {e(13) + tr} {dvdd} {e(14)} {dvdd} {e(14) + tr} 0
+ {e(16)} 0 {e(16) + tr} {dvdd} {e(17)} {dvdd} {e(17) + tr} 0
+ {e(19)} 0 {e(19) + tr} {dvdd} {e(20)} {dvdd} {e(20) + tr} 0
+ {e(22)} 0 {e(22) + tr} {dvdd} {e(23)} {dvdd} {e(23) + tr} 0
+ {e(25)} 0 {e(25) + tr} {dvdd} {e(26)} {dvdd} {e(26) + tr} 0)
vcmp cmp_l 0 pwl(0 0 {e(3)} 0 {e(3) + tr} {dvdd} {e(4)} {dvdd} {e(4) + tr} 0
+ {e(5)} 0 {e(5) + tr} {dvdd} {e(6)} {dvdd} {e(6) + tr} 0
+ {e(9)} 0 {e(9) + tr} {dvdd} {e(10)} {dvdd} {e(10) + tr} 0
+ {e(12)} 0 {e(12) + tr} {dvdd} {e(13)} {dvdd} {e(13) + tr} 0
+ {e(15)} 0 {e(15) + tr} {dvdd} {e(16)} {dvdd} {e(16) + tr} 0
+ {e(18)} 0 {e(18) + tr} {dvdd} {e(19)} {dvdd} {e(19) + tr} 0
+ {e(21)} 0 {e(21) + tr} {dvdd} {e(22)} {dvdd} {e(22) + tr} 0
+ {e(24)} 0 {e(24) + tr} {dvdd} {e(25)} {dvdd} {e(25) + tr} 0)
vinit init_l 0 pwl(0 0 20n {dvdd} {e(2)} {dvdd} {e(2) + tr} 0)
vpd pd_l 0 0

* Select the DAC level of each cycle at the edge that starts its A
vdacp dacp_l 0 pwl(0 0 {e(11)} 0 {e(11) + tr} {dvdd} {e(14)} {dvdd} {e(14) + tr} 0
+ {e(17)} 0 {e(17) + tr} {dvdd} {e(20)} {dvdd} {e(20) + tr} 0)
vdacn dacn_l 0 pwl(0 0 {e(20)} 0 {e(20) + tr} {dvdd})

* Buffer the requests on dvdd
xbuf_trk trk trk_l dvdd 0 sg13g2_buf_4
xbuf_a a a_l dvdd 0 sg13g2_buf_4
xbuf_h h h_l dvdd 0 sg13g2_buf_4
xbuf_s s s_l dvdd 0 sg13g2_buf_4
xbuf_cmp cmp_en cmp_l dvdd 0 sg13g2_buf_4
xbuf_init init init_l dvdd 0 sg13g2_buf_4
xinv_init initb init_l dvdd 0 sg13g2_inv_4
xbuf_dacp dacp dacp_l dvdd 0 sg13g2_buf_4
xbuf_dacn dacn dacn_l dvdd 0 sg13g2_buf_4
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
save vinp vinn o1p o1n o2p o2n xres.x1p xres.x1n xres.x2p xres.x2n vrefp vrefn clk
echo "gain: running 26 clocks"
run

* Read each cycle just before the clock edges that end its phases
* The edge switches the requests, and from 0.4 ns after it the phase lines
* and the DAC selects kick o2 and the summing nodes by a few hundred uV before
* the sampling switches open, so each value is read 0.5 ns before the edge.
* What the kicks leave on the capacitors shows in the next cycle's errors.
* Va, Vh and o2 are read at the ends of A, H and S with the summing node of
* their OTA. The input of a cycle is vin at the end of tracking or the o2 of
* the cycle before, read with the reset level of OTA1 (xr). OTA2's reset level
* is read at the ends of A and H (x2a, x2h), and o2 once more 4 ns early to
* show what is still settling.
echo "gain: reading 7 cycles"
let vind = v(vinp) - v(vinn)
let o1d = v(o1p) - v(o1n)
let o2d = v(o2p) - v(o2n)
let x1d = v(xres.x1p) - v(xres.x1n)
let x2d = v(xres.x2p) - v(xres.x2n)
let vrd = v(vrefp) - v(vrefn)
let dac = 0 * vector(7)
let dac[2] = 1
let dac[4] = 1
let dac[5] = -1
let dac[6] = -1
let found = 1
let input = -999
let xr = -999
let k = 1
while k le 7
  let clock_a = 8 + 3 * (k - 2)
  if k eq 1
    let clock_a = 4
  end
  let edge_t = -1
  let edge_a = -1
  let edge_h = -1
  let edge_s = -1
  let rise = clock_a + 1
  meas tran edge_t when v(clk)=0.5 rise=$&rise > /dev/null
  let rise = clock_a + 2
  meas tran edge_a when v(clk)=0.5 rise=$&rise > /dev/null
  let rise = clock_a + 3
  meas tran edge_h when v(clk)=0.5 rise=$&rise > /dev/null
  let rise = clock_a + 4
  meas tran edge_s when v(clk)=0.5 rise=$&rise > /dev/null
  let read = -999 * (0 * vector(12) + 1)
  let va = -999
  let xa = -999
  let x2a = -999
  let vr = -999
  let vh = -999
  let xh = -999
  let x2h = -999
  let o2 = -999
  let x2 = -999
  let xs = -999
  let o2_early = -999
  if (edge_t gt 0) & (edge_a gt 0) & (edge_h gt 0) & (edge_s gt 0)
    if k le 2
      let input = -999
      let xr = -999
      let t_read = edge_t - 0.5n
      meas tran input find vind at=$&t_read > /dev/null
      meas tran xr find x1d at=$&t_read > /dev/null
    end
    let read[0] = input
    let read[1] = xr
    let t_read = edge_a - 0.5n
    meas tran va find o1d at=$&t_read > /dev/null
    let read[2] = va
    meas tran xa find x1d at=$&t_read > /dev/null
    let read[3] = xa
    meas tran x2a find x2d at=$&t_read > /dev/null
    let read[4] = x2a
    meas tran vr find vrd at=$&t_read > /dev/null
    let read[5] = vr
    let t_read = edge_h - 0.5n
    meas tran vh find o1d at=$&t_read > /dev/null
    let read[6] = vh
    meas tran xh find x1d at=$&t_read > /dev/null
    let read[7] = xh
    meas tran x2h find x2d at=$&t_read > /dev/null
    let read[8] = x2h
    let t_read = edge_s - 0.5n
    meas tran o2 find o2d at=$&t_read > /dev/null
    let read[9] = o2
    meas tran x2 find x2d at=$&t_read > /dev/null
    let read[10] = x2
    meas tran xs find x1d at=$&t_read > /dev/null
    let t_read = edge_s - 4.5n
    meas tran o2_early find o2d at=$&t_read > /dev/null
    let read[11] = o2_early
    let d = dac[k - 1]
    echo "cycle $&k d $&d input $&input xr $&xr va $&va xa $&xa x2a $&x2a vr $&vr vh $&vh xh $&xh x2h $&x2h o2 $&o2 x2 $&x2 o2_early $&o2_early"
    let input = o2
    let xr = xs
  end
  let found = found * (vecmin(read) gt -999)
  let k = k + 1
end
if found eq 0
  echo "gain: an edge or a reading was not found, no figures"
end
.endc
