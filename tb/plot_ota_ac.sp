* OTA1 open-loop response for the datasheet

* Supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* VCM through 50 ohm
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Static requests through the logic buffers
* Awake, no preset, refresh capacitors on vcm and vcmfb as in phase A.
vlo lo 0 0
vhi hi 0 {dvdd}
xbuf_pd pd lo dvdd 0 sg13g2_buf_4
xbuf_init init lo dvdd 0 sg13g2_buf_4
xbuf_initb initb hi dvdd 0 sg13g2_buf_4
xbuf_cf1 cf1 hi dvdd 0 sg13g2_buf_4
xbuf_cf1b cf1b lo dvdd 0 sg13g2_buf_4
xbuf_cf2 cf2 lo dvdd 0 sg13g2_buf_4
xbuf_cf2b cf2b hi dvdd 0 sg13g2_buf_4

* Bias and OTA1
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xota1 vdd 0 g1p g1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd ota

* Break the loop at the OTA gates
* The gates take their DC from the outputs through 1 GH and their AC from the test
* sources, as in tb/ota.sp.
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

* Load OTA1 with its phase A network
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

* Hold the CMFB node at DC
* The bench-only servo of tb/ota.sp, open at every frequency of the sweep.
esv1 sv1 0 vol='v(vcmfb) + max(-0.3, min(0.3, 5*(0.5*(v(o1p)+v(o1n)) - v(vcm))))'
lsv1 sv1 xota1.cmc 1e9

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(g1p)=0.6 v(g1n)=0.6 v(d1p)=0.6 v(d1n)=0.6
.nodeset v(xota1.cmc)=0.35 v(sv1)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the open-loop gain
* Take the output as o1n - o1p, because inp drives outp in antiphase, so the
* phase starts at 0 deg and reads as the margin at unity gain.
op
ac dec 20 10 10g
let gain = (v(o1n)-v(o1p))/(v(g1p)-v(g1n))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
wrdata ota_ac.txt gain_db phase_deg

* Print the figures that the plot shows
let a0 = 0
let ugb = 0
meas ac a0 find gain_db at=10
meas ac ugb when gain_db=0
let ugb_mhz = ugb/1e6
echo "a0_db = $&a0"
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
