* OTA gain and loop margins

* Supplies
* Each OTA has its own ammeter on vdd.
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vam1 vdd vdd1 0
vam2 vdd vdd2 0

* References and VCM through 50 ohm
vcm_src cm_src 0 0.6
rcm cm_src vcm 50
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.4
rrefn refn_src vrefn 50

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
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias

* OTA1 and OTA2
xota1 vdd1 0 g1p g1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd ota
xota2 vdd2 0 g2p g2n o2p o2n vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd ota

* Break the differential loops at the OTA gates
* The gates take their DC from the outputs through 1 GH and their AC from the test
* sources. The summing nodes x1 and x2 stay on the feedback side with their own load.
* For the loop margins rb closes each gate onto its summing node through the
* injection sources vi and ii, so the summing node keeps the OTA's input
* capacitance as its load.
lf1p o1p d1p 1e9
cf1p d1p 0 1
lf1n o1n d1n 1e9
cf1n d1n 0 1
vt1p g1p d1p dc 0 ac 0.5
vt1n g1n d1n dc 0 ac -0.5
rb1p g1p k1p 1e12
vi1p k1p x1p dc 0 ac 0
ii1p 0 k1p dc 0 ac 0
rb1n g1n k1n 1e12
vi1n k1n x1n dc 0 ac 0 180
ii1n 0 k1n dc 0 ac 0 180
rx1p x1p vcm 1e12
rx1n x1n vcm 1e12
lf2p o2p d2p 1e9
cf2p d2p 0 1
lf2n o2n d2n 1e9
cf2n d2n 0 1
vt2p g2p d2p dc 0 ac 0.5
vt2n g2n d2n dc 0 ac -0.5
rb2p g2p k2p 1e12
vi2p k2p x2p dc 0 ac 0
ii2p 0 k2p dc 0 ac 0
rb2n g2n k2n 1e12
vi2n k2n x2n dc 0 ac 0 180
ii2n 0 k2n dc 0 ac 0 180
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
* The stage's own switches and array, held in phase S. C3 and C4 are flipped
* around OTA2, and the bottoms of C1 and C2 sample o2 with their tops on the
* reset OTA1, which vcm stands in for.
xbuf_son son hi dvdd 0 sg13g2_buf_4
xbuf_soff soff lo dvdd 0 sg13g2_buf_4
xsw2 vdd 0 vcm vcm vcm vcm vcm vcm o2p o2n x2p x2n vrefp vrefn vcm
+ s1pb s2pb s3pt s3pb s4pt s4pb s1nb s2nb s3nt s3nb s4nt s4nb
+ soff son soff son soff son soff son soff son soff son son soff son soff soff son soff soff
+ capswitch
xcap2 vcm s1pb vcm s2pb s3pt s3pb s4pt s4pb vcm s1nb vcm s2nb s3nt s3nb s4nt s4nb 0 caparray
xpo2p o2p 0 cparasitic c=25f
xpo2n o2n 0 cparasitic c=25f

* Copy the tail and fold sources of each OTA
* Extracted devices are renumbered, so their currents cannot be probed. Each
* replica has the size of its OTA device, and its terminals sit on ideal copies
* of the OTA's nets, so it carries the OTA device's current and loads nothing.
eg1n cg1n 0 vbn 0 1
eg1p cg1p 0 vbp 0 1
et1 ct1 0 xota1.tail 0 1
vit1 ct1 dt1 0
xrt1 dt1 cg1n 0 0 sg13_lv_nmos w=64u l=0.3u ng=16
ef1p cf1p 0 xota1.fp 0 1
vif1p df1p cf1p 0
xrs1p df1p cg1p vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14
ef1n cf1n 0 xota1.fn 0 1
vif1n df1n cf1n 0
xrs1n df1n cg1p vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14
eg2n cg2n 0 vbn 0 1
eg2p cg2p 0 vbp 0 1
et2 ct2 0 xota2.tail 0 1
vit2 ct2 dt2 0
xrt2 dt2 cg2n 0 0 sg13_lv_nmos w=64u l=0.3u ng=16
ef2p cf2p 0 xota2.fp 0 1
vif2p df2p cf2p 0
xrs2p df2p cg2p vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14
ef2n cf2n 0 xota2.fn 0 1
vif2n df2n cf2n 0
xrs2n df2n cg2p vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14

* Copy the booster tails
* Each replica gives the VDSAT of its booster tail at the tail's own VDS.
eb1np cb1np 0 xota1.bnsp 0 1
xrb1np cb1np cg1p vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
eb1nn cb1nn 0 xota1.bnsn 0 1
xrb1nn cb1nn cg1p vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
eb1pp cb1pp 0 xota1.bpsp 0 1
xrb1pp cb1pp cg1p vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
eb1pn cb1pn 0 xota1.bpsn 0 1
xrb1pn cb1pn cg1p vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
eb2np cb2np 0 xota2.bnsp 0 1
xrb2np cb2np cg2p vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
eb2nn cb2nn 0 xota2.bnsn 0 1
xrb2nn cb2nn cg2p vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
eb2pp cb2pp 0 xota2.bpsp 0 1
xrb2pp cb2pp cg2p vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
eb2pn cb2pn 0 xota2.bpsn 0 1
xrb2pn cb2pn cg2p vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2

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

* Break the booster loops
* Each booster loop is cut at its output, as the common-mode loops are at cmc.
* The forward half drives the cascode gate and reads the booster input, and
* the return half drives the booster input and reads the booster output. Each
* 1 F coupling is 1 aF while unused.
vbs1 bs1 0 dc 0 ac 0
cb1gnp xota1.gnp bs1 1e-18
cb1gnn xota1.gnn bs1 1e-18
cb1gpp xota1.gpp bs1 1e-18
cb1gpn xota1.gpn bs1 1e-18
cb1sp xota1.sp bs1 1e-18
cb1sn xota1.sn bs1 1e-18
cb1fpl xota1.fpl bs1 1e-18
cb1fnl xota1.fnl bs1 1e-18
vbs2 bs2 0 dc 0 ac 0
cb2gnp xota2.gnp bs2 1e-18
cb2gnn xota2.gnn bs2 1e-18
cb2gpp xota2.gpp bs2 1e-18
cb2gpn xota2.gpn bs2 1e-18
cb2sp xota2.sp bs2 1e-18
cb2sn xota2.sn bs2 1e-18
cb2fpl xota2.fpl bs2 1e-18
cb2fnl xota2.fnl bs2 1e-18

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(g1p)=0.6 v(g1n)=0.6 v(d1p)=0.6 v(d1n)=0.6
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(g2p)=0.6 v(g2n)=0.6 v(d2p)=0.6 v(d2n)=0.6
.nodeset v(xota1.cmc)=0.35 v(xota2.cmc)=0.35 v(sv1)=0.35 v(sv2)=0.35
.nodeset v(xota1.gnp)=0.45 v(xota1.gnn)=0.45 v(xota1.gpp)=0.55 v(xota1.gpn)=0.55 v(xota1.sp)=0.16 v(xota1.sn)=0.16 v(xota1.fp)=1.03 v(xota1.fn)=1.03
.nodeset v(xota1.vbc)=0.55 v(xota1.bndp)=0.3 v(xota1.bndn)=0.3 v(xota1.bnop)=0.17 v(xota1.bnon)=0.17 v(xota1.bpdp)=0.3 v(xota1.bpdn)=0.3
.nodeset v(xota2.gnp)=0.45 v(xota2.gnn)=0.45 v(xota2.gpp)=0.55 v(xota2.gpn)=0.55 v(xota2.sp)=0.16 v(xota2.sn)=0.16 v(xota2.fp)=1.03 v(xota2.fn)=1.03
.nodeset v(xota2.vbc)=0.55 v(xota2.bndp)=0.3 v(xota2.bndn)=0.3 v(xota2.bnop)=0.17 v(xota2.bnon)=0.17 v(xota2.bpdp)=0.3 v(xota2.bpdn)=0.3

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

* Keep the fold ratio and the booster tail margins
* The weaker fold source of each OTA is set against its whole tail.
let ratio1 = min(i(vif1p), i(vif1n))/i(vit1)
let ratio2 = min(i(vif2p), i(vif2n))/i(vit2)
set ratio_1 = "fold_ratio = $&ratio1"
set ratio_2 = "fold_ratio = $&ratio2"
set tails = ( bnsp bnsn bpsp bpsn )
set replicas = ( np nn pp pn )
set btail_1 = ( ) btail_2 = ( )
foreach k 1 2 3 4
  set tail = $tails[$k]
  set replica = $replicas[$k]
  let margin1 = 1e3*(v(vdd) - v(xota1.$tail) - @n.xrb1{$replica}.nsg13_lv_pmos[vdss])
  let margin2 = 1e3*(v(vdd) - v(xota2.$tail) - @n.xrb2{$replica}.nsg13_lv_pmos[vdss])
  set btail_1 = ( $btail_1 $&margin1 )
  set btail_2 = ( $btail_2 $&margin2 )
end

* Measure the open-loop gain
echo "ota: open-loop gain"
ac dec 20 10 10g
let a1 = (v(o1p)-v(o1n))/(v(g1p)-v(g1n))
let a2 = (v(o2p)-v(o2n))/(v(g2p)-v(g2n))
let a1db = db(a1)
let a2db = db(a2)
let a01 = 0
let a02 = 0
let ugb1 = 0
let ugb2 = 0
meas ac a01 find a1db at=10
meas ac a02 find a2db at=10
meas ac ugb1 when a1db=0
meas ac ugb2 when a2db=0
let u1 = ugb1/1e6
let u2 = ugb2/1e6

* Keep the figures as strings, because the next analyses change the current plot
set a0_1 = "" a0_2 = "" ugb_1 = "" ugb_2 = ""
if a01 > 0
  set a0_1 = "a0_db = $&a01"
end
if a02 > 0
  set a0_2 = "a0_db = $&a02"
end
if ugb1 > 0
  set ugb_1 = "ugb_mhz = $&u1"
end
if ugb2 > 0
  set ugb_2 = "ugb_mhz = $&u2"
end

* Hold 0.4 V of differential output, then -0.4 V
* The loop forces the gates equal at DC, so the outputs differ by the DC of the
* test sources. A gain is kept only where the output reached its level within
* 10 mV, and a level that was missed gives a gain of 0 dB, which fails.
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
  let miss1 = 1e3*(v(o1p) - v(o1n) - $out)
  let miss2 = 1e3*(v(o2p) - v(o2n) - $out)
  set miss_1 = "$&miss1"
  set miss_2 = "$&miss2"
  ac dec 1 10 100
  let s1db = db((v(o1p)-v(o1n))/(v(g1p)-v(g1n)))
  let s2db = db((v(o2p)-v(o2n))/(v(g2p)-v(g2n)))
  let s01 = 0
  let s02 = 0
  meas ac s01 find s1db at=10
  meas ac s02 find s2db at=10
  if abs($miss_1) >= 10
    echo "ota: OTA1 missed $out V of output by $miss_1 mV, so its gain there is taken as 0 dB"
    set a0s_1 = ( $a0s_1 0 )
  else
    if s01 > 0
      set a0s_1 = ( $a0s_1 $&s01 )
    else
      echo "ota: OTA1 gave no gain at $out V of output, so its gain there is taken as 0 dB"
      set a0s_1 = ( $a0s_1 0 )
    end
  end
  if abs($miss_2) >= 10
    echo "ota: OTA2 missed $out V of output by $miss_2 mV, so its gain there is taken as 0 dB"
    set a0s_2 = ( $a0s_2 0 )
  else
    if s02 > 0
      set a0s_2 = ( $a0s_2 $&s02 )
    else
      echo "ota: OTA2 gave no gain at $out V of output, so its gain there is taken as 0 dB"
      set a0s_2 = ( $a0s_2 0 )
    end
  end
end
alter vt1p dc = 0
alter vt1n dc = 0
alter vt2p dc = 0
alter vt2n dc = 0

* Close the loops onto the summing nodes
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

* Inject a voltage at each gate, then a current
* The two runs give the loop gain with both sides of the break loaded, by the
* method of Tian et al. (Striving for small-signal stability, IEEE Circuits and
* Devices Magazine, 2001).
echo "ota: differential loops, voltage injection"
alter vi1p acmag=1
alter vi1n acmag=1
alter vi2p acmag=1
alter vi2n acmag=1
ac dec 20 1e3 10g
set voltage = $curplot
echo "ota: differential loops, current injection"
alter vi1p acmag=0
alter vi1n acmag=0
alter vi2p acmag=0
alter vi2n acmag=0
alter ii1p acmag=1
alter ii1n acmag=1
alter ii2p acmag=1
alter ii2n acmag=1
ac dec 20 1e3 10g
alter ii1p acmag=0
alter ii1n acmag=0
alter ii2p acmag=0
alter ii2n acmag=0
let va1 = 0.5*({$voltage}.v(k1p) - {$voltage}.v(k1n))
let ia1 = 0.5*({$voltage}.i(vi1p) - {$voltage}.i(vi1n))
let vc1 = 0.5*(v(k1p) - v(k1n))
let ic1 = 0.5*(i(vi1p) - i(vi1n))
let va2 = 0.5*({$voltage}.v(k2p) - {$voltage}.v(k2n))
let ia2 = 0.5*({$voltage}.i(vi2p) - {$voltage}.i(vi2n))
let vc2 = 0.5*(v(k2p) - v(k2n))
let ic2 = 0.5*(i(vi2p) - i(vi2n))
let t1 = -1/(1 - 1/(2*(ia1*vc1 - va1*ic1) + va1 + ic1))
let t2 = -1/(1 - 1/(2*(ia2*vc2 - va2*ic2) + va2 + ic2))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let fc1 = 0
let fc2 = 0
let ph1 = 0
let ph2 = 0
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
let f1 = fc1/1e6
let f2 = fc2/1e6
set pm_1 = "" pm_2 = "" fc_1 = "" fc_2 = ""
if fc1 > 0
  set pm_1 = "pm_deg = $&pm1"
  set fc_1 = "fc_mhz = $&f1"
end
if fc2 > 0
  set pm_2 = "pm_deg = $&pm2"
  set fc_2 = "fc_mhz = $&f2"
end

* Drive cmc, read the output common mode
echo "ota: common-mode loops, forward half"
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
set pmc_1 = "" pmc_2 = ""
if fm1 > 0
  set pmc_1 = "pm_cm_deg = $&pmc1"
end
if fm2 > 0
  set pmc_2 = "pm_cm_deg = $&pmc2"
end
alter cr1p = 1e-18
alter cr1n = 1e-18
alter cr2p = 1e-18
alter cr2n = 1e-18
alter vr1 acmag=0
alter vr2 acmag=0

* Break each booster loop at its output
* Both OTAs run together, one booster of each at a time. The NMOS boosters
* drive gnp and gnn from sp and sn, and the PMOS boosters drive gpp and gpn
* from the follower outputs fpl and fnl. The PMOS loops are cut there rather
* than at the fold nodes, because a driven fold node reaches the booster
* output through the cascode's gate capacitance and reads as a loop of its own.
* A loop that never crosses 0 dB gives a margin of 0 deg, which fails.
set outputs = ( gnp gnn gpp gpn )
set inputs = ( sp sn fpl fnl )
set bfc_1 = ( ) bfc_2 = ( ) bpm_1 = ( ) bpm_2 = ( )
alter vbs1 acmag=1
alter vbs2 acmag=1
foreach k 1 2 3 4
  set output = $outputs[$k]
  set input = $inputs[$k]
  echo "ota: booster loops on $output, forward half"
  alter cb1$output = 1
  alter cb2$output = 1
  ac dec 20 1e3 10g
  let hb1 = v(xota1.$input)/v(xota1.$output)
  let hb2 = v(xota2.$input)/v(xota2.$output)
  set forward = $curplot
  alter cb1$output = 1e-18
  alter cb2$output = 1e-18
  echo "ota: booster loops on $output, return half"
  alter cb1$input = 1
  alter cb2$input = 1
  ac dec 20 1e3 10g
  alter cb1$input = 1e-18
  alter cb2$input = 1e-18
  foreach ota 1 2
    let tb = -{$forward}.hb{$ota}*v(xota{$ota}.$output)/v(xota{$ota}.$input)
    let tbdb = db(tb)
    let tbph = 180/pi*cph(tb)
    let fb = 0
    let pb = -180
    meas ac fb when tbdb=0
    if fb > 0
      meas ac pb find tbph at=$&fb
    else
      echo "ota: the booster loop of OTA$ota on $output never crosses 0 dB"
    end
    let pmb = 180 + pb
    let fbm = fb/1e6
    if $ota = 1
      set bfc_1 = ( $bfc_1 $&fbm )
      set bpm_1 = ( $bpm_1 $&pmb )
    else
      set bfc_2 = ( $bfc_2 $&fbm )
      set bpm_2 = ( $bpm_2 $&pmb )
    end
  end
end
alter vbs1 acmag=0
alter vbs2 acmag=0

* Print the figures of OTA1, then OTA2
* A figure whose measure failed stays an empty line, so signoff reports it missing.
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

* Print the fold ratios and the boosters
echo "ota: OTA1 fold sources against the tail"
echo "$ratio_1"
foreach k 1 2 3 4
  echo "ota: OTA1 booster on $outputs[$k]"
  echo "booster_fc_mhz = $bfc_1[$k]"
  echo "booster_pm_deg = $bpm_1[$k]"
  echo "booster_tail_mv = $btail_1[$k]"
end
echo "ota: OTA2 fold sources against the tail"
echo "$ratio_2"
foreach k 1 2 3 4
  echo "ota: OTA2 booster on $outputs[$k]"
  echo "booster_fc_mhz = $bfc_2[$k]"
  echo "booster_pm_deg = $bpm_2[$k]"
  echo "booster_tail_mv = $btail_2[$k]"
end
.endc
.end
