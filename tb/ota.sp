* OTA gain and loop margins

* Supplies
* Each OTA has its own ammeter on vdd.
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vam1 vdd vdd1 0
vam2 vdd vdd2 0

* VCM through 50 ohm
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Static requests through the logic buffers
* Awake, no preset, refresh capacitors on vcm and vcmfb as in phase A of OTA1 and
* phase S of OTA2.
vlo lo 0 0
vhi hi 0 {dvdd}
xbuf_pd pd lo dvdd 0 sg13g2_buf_4
xbuf_init init lo dvdd 0 sg13g2_buf_4
xbuf_initb initb hi dvdd 0 sg13g2_buf_4
xbuf_cf1 cf1 hi dvdd 0 sg13g2_buf_4
xbuf_cf1b cf1b lo dvdd 0 sg13g2_buf_4
xbuf_cf2 cf2 lo dvdd 0 sg13g2_buf_4
xbuf_cf2b cf2b hi dvdd 0 sg13g2_buf_4

* Bias shared by both OTAs
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb bias

* OTA1 and OTA2
xota1 vdd1 0 g1p g1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd ota
xota2 vdd2 0 g2p g2n o2p o2n vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd ota

* Break the differential loops at the OTA gates
* The gates take their DC from the outputs through 1 GH and their AC from the test
* sources. The summing nodes x1 and x2 stay on the feedback side with their own load.
lf1p o1p d1p 1e9
cf1p d1p 0 1
lf1n o1n d1n 1e9
cf1n d1n 0 1
vt1p g1p d1p dc 0 ac 0.5
vt1n g1n d1n dc 0 ac -0.5
rb1p g1p x1p 1e12
rb1n g1n x1n 1e12
rx1p x1p vcm 1e12
rx1n x1n vcm 1e12
lf2p o2p d2p 1e9
cf2p d2p 0 1
lf2n o2n d2n 1e9
cf2n d2n 0 1
vt2p g2p d2p dc 0 ac 0.5
vt2n g2n d2n dc 0 ac -0.5
rb2p g2p x2p 1e12
rb2n g2n x2n 1e12
rx2p x2p vcm 1e12
rx2n x2n vcm 1e12

* OTA1 network, phase A
* C1 closes the loop through its feedback switch, C2 sits on the DAC level, and C3
* samples o1 with its top on the reset OTA2.
xc1p x1p c1pb cap_cmim w=18.2u l=18.2u
xs1pn c1pb vdd o1p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs1pp c1pb 0 o1p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xc2p x1p c2pb cap_cmim w=18.2u l=18.2u
xs2pn c2pb vdd vcm 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs2pp c2pb 0 vcm vdd sg13_lv_pmos w=30u l=0.13u ng=3
xc3p c3pt c3pb cap_cmim w=18.2u l=18.2u
xs3pn c3pb vdd o1p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs3pp c3pb 0 o1p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xs3tn c3pt vdd vcm 0 sg13_lv_nmos w=20u l=0.13u ng=2
xs3tp c3pt 0 vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2
xpx1p x1p 0 cparasitic c=0.25p
xpo1p o1p 0 cparasitic c=0.2p
xc1n x1n c1nb cap_cmim w=18.2u l=18.2u
xs1nn c1nb vdd o1n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs1np c1nb 0 o1n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xc2n x1n c2nb cap_cmim w=18.2u l=18.2u
xs2nn c2nb vdd vcm 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs2np c2nb 0 vcm vdd sg13_lv_pmos w=30u l=0.13u ng=3
xc3n c3nt c3nb cap_cmim w=18.2u l=18.2u
xs3nn c3nb vdd o1n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xs3np c3nb 0 o1n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xs3un c3nt vdd vcm 0 sg13_lv_nmos w=20u l=0.13u ng=2
xs3up c3nt 0 vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2
xpx1n x1n 0 cparasitic c=0.25p
xpo1n o1n 0 cparasitic c=0.2p

* OTA2 network, phase S
* C3 and C4 are flipped around OTA2 through a bottom and a top switch each, and the
* bottoms of C1 and C2 sample o2 with their tops on the reset OTA1.
xa3p a3pt a3pb cap_cmim w=18.2u l=18.2u
xa3pbn a3pb vdd o2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa3pbp a3pb 0 o2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa3ptn a3pt vdd x2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa3ptp a3pt 0 x2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa4p a4pt a4pb cap_cmim w=18.2u l=18.2u
xa4pbn a4pb vdd o2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa4pbp a4pb 0 o2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa4ptn a4pt vdd x2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa4ptp a4pt 0 x2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa1p vcm a1pb cap_cmim w=18.2u l=18.2u
xa1pn a1pb vdd o2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa1pp a1pb 0 o2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa2p vcm a2pb cap_cmim w=18.2u l=18.2u
xa2pn a2pb vdd o2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa2pp a2pb 0 o2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xpx2p x2p 0 cparasitic c=0.25p
xpo2p o2p 0 cparasitic c=0.05p
xa3n a3nt a3nb cap_cmim w=18.2u l=18.2u
xa3nbn a3nb vdd o2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa3nbp a3nb 0 o2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa3ntn a3nt vdd x2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa3ntp a3nt 0 x2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa4n a4nt a4nb cap_cmim w=18.2u l=18.2u
xa4nbn a4nb vdd o2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa4nbp a4nb 0 o2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa4ntn a4nt vdd x2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa4ntp a4nt 0 x2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa1n vcm a1nb cap_cmim w=18.2u l=18.2u
xa1nn a1nb vdd o2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa1np a1nb 0 o2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xa2n vcm a2nb cap_cmim w=18.2u l=18.2u
xa2nn a2nb vdd o2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xa2np a2nb 0 o2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xpx2n x2n 0 cparasitic c=0.25p
xpo2n o2n 0 cparasitic c=0.05p

* Hold the CMFB node at DC
* The switched-capacitor CMFB has no DC path in .op and .ac. A bench-only servo drives
* the internal node cmc through 1 GH until the output common mode equals vcm, and
* it is open at every frequency that the margins use.
esv1 sv1 0 vol='v(vcmfb) + max(-0.3, min(0.3, 5*(0.5*(v(o1p)+v(o1n)) - v(vcm))))'
lsv1 sv1 xota1.cmc 1e9
esv2 sv2 0 vol='v(vcmfb) + max(-0.3, min(0.3, 5*(0.5*(v(o2p)+v(o2n)) - v(vcm))))'
lsv2 sv2 xota2.cmc 1e9

* Break the common-mode loops at cmc
* The forward half drives cmc and reads the output common mode, and the return half
* drives both outputs and reads cmc. Each 1 F coupling is 1 aF while unused.
cq1 xota1.cmc q1 1e-18
vq1 q1 0 dc 0 ac 0
cr1p o1p r1 1e-18
cr1n o1n r1 1e-18
vr1 r1 0 dc 0 ac 0
cq2 xota2.cmc q2 1e-18
vq2 q2 0 dc 0 ac 0
cr2p o2p r2 1e-18
cr2n o2n r2 1e-18
vr2 r2 0 dc 0 ac 0

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(g1p)=0.6 v(g1n)=0.6 v(d1p)=0.6 v(d1n)=0.6
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(g2p)=0.6 v(g2n)=0.6 v(d2p)=0.6 v(d2n)=0.6
.nodeset v(xota1.cmc)=0.35 v(xota2.cmc)=0.35 v(sv1)=0.35 v(sv2)=0.35

.control
set num_threads=1

* Report the operating point
op
echo "ota: operating point"
let i1 = i(vam1)*1e3
let i2 = i(vam2)*1e3
echo "i_ota_ma = $&i1"
echo "i_ota_ma = $&i2"
let fold1 = 1e3*(v(vdd) - v(xota1.fp))
let sink1 = 1e3*v(xota1.sp)
echo "fold_vsd_mv = $&fold1"
echo "sink_vds_mv = $&sink1"
let ocm1 = 1e3*(0.5*(v(o1p)+v(o1n)) - v(vcm))
echo "ocm_error_mv = $&ocm1"

* Run the differential loops
echo "ota: differential loops"
ac dec 20 10 10g
let a1 = (v(o1p)-v(o1n))/(v(g1p)-v(g1n))
let a2 = (v(o2p)-v(o2n))/(v(g2p)-v(g2n))
let t1 = -(v(x1p)-v(x1n))/(v(g1p)-v(g1n))
let t2 = -(v(x2p)-v(x2n))/(v(g2p)-v(g2n))
let a1db = db(a1)
let a2db = db(a2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let a01 = 0
let a02 = 0
let ugb1 = 0
let ugb2 = 0
let fc1 = 0
let fc2 = 0
let ph1 = 0
let ph2 = 0
meas ac a01 find a1db at=10
meas ac a02 find a2db at=10
meas ac ugb1 when a1db=0
meas ac ugb2 when a2db=0
meas ac fc1 when t1db=0
meas ac fc2 when t2db=0
if fc1 > 0
  meas ac ph1 find t1ph at=$&fc1
end
if fc2 > 0
  meas ac ph2 find t2ph at=$&fc2
end
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let u1 = ugb1/1e6
let u2 = ugb2/1e6
let f1 = fc1/1e6
let f2 = fc2/1e6

* Keep the figures as strings, because the next analyses change the current plot
set a0_1 = "" a0_2 = "" pm_1 = "" pm_2 = "" fc_1 = "" fc_2 = "" ugb_1 = "" ugb_2 = ""
if a01 > 0
  set a0_1 = "a0_db = $&a01"
end
if a02 > 0
  set a0_2 = "a0_db = $&a02"
end
if fc1 > 0
  set pm_1 = "pm_deg = $&pm1"
  set fc_1 = "fc_mhz = $&f1"
end
if fc2 > 0
  set pm_2 = "pm_deg = $&pm2"
  set fc_2 = "fc_mhz = $&f2"
end
if ugb1 > 0
  set ugb_1 = "ugb_mhz = $&u1"
end
if ugb2 > 0
  set ugb_2 = "ugb_mhz = $&u2"
end

* Hold 0.4 V of differential output, then -0.4 V
* The loop forces the gates equal at DC, so the outputs differ by the DC of the
* test sources. A gain is kept only where the output reached its level within 10 mV.
set a0s_1 = ( ) a0s_2 = ( )
foreach out 0.4 -0.4
  echo "ota: differential gain at $out V of output"
  let vn = 0.5*$out
  let vp = -vn
  alter vt1p dc = $&vp
  alter vt1n dc = $&vn
  alter vt2p dc = $&vp
  alter vt2n dc = $&vn
  op
  set reached_1 = 0 reached_2 = 0
  if abs(v(o1p) - v(o1n) - $out) < 0.01
    set reached_1 = 1
  end
  if abs(v(o2p) - v(o2n) - $out) < 0.01
    set reached_2 = 1
  end
  ac dec 1 10 100
  let s1db = db((v(o1p)-v(o1n))/(v(g1p)-v(g1n)))
  let s2db = db((v(o2p)-v(o2n))/(v(g2p)-v(g2n)))
  let s01 = 0
  let s02 = 0
  meas ac s01 find s1db at=10
  meas ac s02 find s2db at=10
  if s01 > 0 and $reached_1 > 0
    set a0s_1 = ( $a0s_1 $&s01 )
  end
  if s02 > 0 and $reached_2 > 0
    set a0s_2 = ( $a0s_2 $&s02 )
  end
end
alter vt1p dc = 0
alter vt1n dc = 0
alter vt2p dc = 0
alter vt2n dc = 0

* Drive cmc, read the output common mode
echo "ota: common-mode loops, forward half"
alter vt1p acmag=0
alter vt1n acmag=0
alter vt2p acmag=0
alter vt2n acmag=0
alter rb1p = 1e-3
alter rb1n = 1e-3
alter rb2p = 1e-3
alter rb2n = 1e-3
alter cf1p = 1e-18
alter cf1n = 1e-18
alter cf2p = 1e-18
alter cf2n = 1e-18
alter cq1 = 1
alter cq2 = 1
alter vq1 acmag=1
alter vq2 acmag=1
ac dec 20 1e3 10g
let h1 = 0.5*(v(o1p)+v(o1n))/v(xota1.cmc)
let h2 = 0.5*(v(o2p)+v(o2n))/v(xota2.cmc)
set forward = $curplot

* Drive the outputs, read cmc
echo "ota: common-mode loops, return half"
alter cq1 = 1e-18
alter cq2 = 1e-18
alter vq1 acmag=0
alter vq2 acmag=0
alter cr1p = 1
alter cr1n = 1
alter cr2p = 1
alter cr2n = 1
alter vr1 acmag=1
alter vr2 acmag=1
ac dec 20 1e3 10g
let tc1 = -{$forward}.h1*v(xota1.cmc)/v(r1)
let tc2 = -{$forward}.h2*v(xota2.cmc)/v(r2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
let fm1 = 0
let fm2 = 0
let pc1 = 0
let pc2 = 0
meas ac fm1 when tc1db=0
meas ac fm2 when tc2db=0
if fm1 > 0
  meas ac pc1 find tc1ph at=$&fm1
end
if fm2 > 0
  meas ac pc2 find tc2ph at=$&fm2
end
let pmc1 = 180 + pc1
let pmc2 = 180 + pc2

* Print the figures of OTA1, then OTA2
* A figure whose measure failed stays an empty line, so signoff reports it missing.
set pmc_1 = "" pmc_2 = ""
if fm1 > 0
  set pmc_1 = "pm_cm_deg = $&pmc1"
end
if fm2 > 0
  set pmc_2 = "pm_cm_deg = $&pmc2"
end
echo "$a0_1"
foreach gain $a0s_1
  echo "a0_db = $gain"
end
echo "$pm_1"
echo "$pmc_1"
echo "$fc_1"
echo "$ugb_1"
echo "$a0_2"
foreach gain $a0s_2
  echo "a0_db = $gain"
end
echo "$pm_2"
echo "$pmc_2"
echo "$fc_2"
echo "$ugb_2"
.endc
.end
