* Bias start-up with both OTAs

.param tr0=20n
.param tramp=1u
.param tpdon=1.65u
.param tpdoff=2.35u
.param tstop=2.75u
.param tedge=200p

* Supplies
* vdd and dvdd ramp from 0 in 1 us with pd low, and stay on for the pd release.
vdd vdd 0 pwl(0 0 {tr0} 0 {tr0+tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tr0} 0 {tr0+tramp} {dvdd})
vamb vdd vddb 0
vam1 vdd vdd1 0
vam2 vdd vdd2 0

* VCM through 50 ohm
* It rises with the supply, as the reference buffer would.
vcm_src cm_src 0 pwl(0 0 {tr0} 0 {tr0+tramp} 0.6)
rcm cm_src vcm 50

* Power-down request through the logic buffer
vpd_src pd_src 0 pwl(0 0 {tpdon} 0 {tpdon+tedge} {dvdd} {tpdoff} {dvdd} {tpdoff+tedge} 0)
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_4

* CMFB preset held on, as during the wake count
vhi_src hi_src 0 pwl(0 0 {tr0} 0 {tr0+tramp} {dvdd})
xbuf_init init hi_src dvdd 0 sg13g2_buf_4
xbuf_initb initb 0 dvdd 0 sg13g2_buf_4
xbuf_cf cf 0 dvdd 0 sg13g2_buf_4
xbuf_cfb cfb hi_src dvdd 0 sg13g2_buf_4

* Bias and its lines to the OTAs
xbias vddb 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xw_vbn vbn 0 cparasitic c=50f
xw_vbnc vbnc 0 cparasitic c=50f
xw_vbp vbp 0 cparasitic c=50f
xw_vbpc vbpc 0 cparasitic c=50f
xw_vcmfb vcmfb 0 cparasitic c=50f

* Both OTAs in reset
* Each output is shorted to its input by a reset switch and loaded by 1 pF.
xota1 vdd1 0 x1p x1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb cf cfb cf cfb init initb pd ota
xr1pn o1p dvdd x1p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xr1pp o1p 0 x1p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xr1nn o1n dvdd x1n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xr1np o1n 0 x1n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl1p o1p 0 cap_cmim w=25.8u l=25.8u
xl1n o1n 0 cap_cmim w=25.8u l=25.8u
xota2 vdd2 0 x2p x2n o2p o2n vcm vbn vbnc vbp vbpc vcmfb cf cfb cf cfb init initb pd ota
xr2pn o2p dvdd x2p 0 sg13_lv_nmos w=30u l=0.13u ng=3
xr2pp o2p 0 x2p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xr2nn o2n dvdd x2n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xr2np o2n 0 x2n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl2p o2p 0 cap_cmim w=25.8u l=25.8u
xl2n o2n 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
echo "bias: supply ramp, sleep and pd release"
tran 0.2n 2.75u 0 0.5n

* Follow the reference current and the OTA supply current
* The core current is read as the voltage on its source resistor, which is enough
* for a relative band.
let iref = v(xbias.nr)
let iota = i(vam1) + i(vam2)

* Take the final values after the pd release
* Both settling times are judged against these, so a start-up that lands in a
* wrong operating point after the ramp shows as not settled.
meas tran iref2 find v(xbias.nr) at=2.75u
meas tran iota2 find iota at=2.75u

* Settle after the supply ramp
* Time counts from the instant vdd crosses 90 % of its final value.
let v90 = 0.9*v(vdd)[length(time)-1]
meas tran t90 when v(vdd)=$&v90 cross=1
let tend1 = 1.6u
meas tran iref1 find v(xbias.nr) at=1.6u
meas tran iota1 find iota at=1.6u
let out1 = (abs(iref/iref2 - 1) gt 0.02) or (abs(iota/iota2 - 1) gt 0.02)
let in1 = (time ge t90) and (time le tend1)
let tlast1 = vecmax(out1*in1*time)
let ts1 = 1e9*(tlast1 - t90)
if ts1 < 0
  let ts1 = 0
end

* Average the sleep current
meas tran ipdb avg i(vamb) from=2.1u to=2.3u
meas tran ipdo avg iota from=2.1u to=2.3u
let ipd = 1e6*ipdb
let ipdo = 1e6*ipdo

* Settle after pd falls
* Time counts from the middle of the pd edge at the buffer input.
let tpd = 2.35u + 100p
let tend2 = 2.75u
let out2 = (abs(iref/iref2 - 1) gt 0.02) or (abs(iota/iota2 - 1) gt 0.02)
let in2 = (time ge tpd) and (time le tend2)
let tlast2 = vecmax(out2*in2*time)
let ts2 = 1e9*(tlast2 - tpd)
if ts2 < 0
  let ts2 = 0
end

let iawake = 1e3*iota2
let ibias = 1e3*i(vamb)[length(time)-1]
echo "i_bias_ma = $&ibias"
echo "i_otas_ma = $&iawake"
echo "t_settle_ns = $&ts2"
echo "t_settle_ns = $&ts1"
echo "i_pd_ua = $&ipd"
echo "i_pd_ota_ua = $&ipdo"
.endc
.end
