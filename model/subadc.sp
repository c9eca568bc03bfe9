* Sub-ADC thresholds for the model

* Supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* References through 50 ohm
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.4
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Input through 100 ohm per side, two rising ramps at 0.6 V of common mode
* Each ramp climbs 2 mV a strobe over 84 mV, from 42 mV below its nominal
* threshold to 42 mV above it, so that a comparator offset of up to 40 mV
* still flips inside the ramp. The upper ramp runs from 5 ns to 425 ns and the
* lower from 435 ns to 855 ns.
vinp_src inp_src 0 pwl(0 0.629 5n 0.629 425n 0.671 425.2n 0.529 435n 0.529 855n 0.571)
vinn_src inn_src 0 pwl(0 0.571 5n 0.571 425n 0.529 425.2n 0.671 435n 0.671 855n 0.629)
rinp inp_src vinp 100
rinn inn_src vinn 100

* OTA1 output held at the common mode, away from the mux
vo1p o1p 0 0.6
vo1n o1n 0 0.6

* Mux on the input, strobe every 10 ns from 10 ns, on dvdd
vptrk ptrk_src 0 {dvdd}
vptrkb ptrkb_src 0 0
vph ph_src 0 0
vphb phb_src 0 {dvdd}
vstrobe strobe_src 0 pulse(0 {dvdd} 10n 200p 200p 4.8n 10n 86)
vpd pd_src 0 0
xbuf_ptrk ptrk ptrk_src dvdd 0 sg13g2_buf_4
xbuf_ptrkb ptrkb ptrkb_src dvdd 0 sg13g2_buf_4
xbuf_ph ph ph_src dvdd 0 sg13g2_buf_4
xbuf_phb phb phb_src dvdd 0 sg13g2_buf_4
xbuf_strobe strobe strobe_src dvdd 0 sg13g2_buf_4
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_4

* Tail current from the bias block
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias

* Sub-ADC
xdut vdd 0 vinp vinn o1p o1n ptrk ptrkb ph phb vrefp vrefn vcm strobe pd vbsa dh dl subadc

* Controller input cells and wires
xload_dh dh_load dh dvdd 0 sg13g2_buf_1
xload_dl dl_load dl dvdd 0 sg13g2_buf_1
xw_dh dh 0 cparasitic c=10f
xw_dl dl 0 cparasitic c=10f
xw_strobe strobe 0 cparasitic c=10f

.control
set num_threads=1
save vdd vinp vinn strobe dh dl
tran 0.5n 860n
let half = 0.5*v(vdd)[0]

* Find the first rising flip of each ramp
* The flip at strobe k puts the threshold between the inputs at strobes k - 1
* and k. The lower ramp starts with a falling dl, so only a rising edge counts,
* and a flip at the first strobe of a ramp means that the ramp started above
* the threshold.
echo "subadc: measuring thresholds"
let thr = vector(2)
let found = 1
let j = 0
while j lt 2
  let ramp = 5n + j*430n
  let td = ramp + 6n
  let flip = -1
  if j eq 0
    meas tran flip when v(dh)=$&half rise=1 td=$&td > /dev/null
  else
    meas tran flip when v(dl)=$&half rise=1 td=$&td > /dev/null
  end
  let strobe_at = floor(flip/10n)*10n
  let found = found * (flip gt td) * (strobe_at ge ramp + 15n) * (strobe_at le ramp + 420n)
  let at = strobe_at + 0.1n
  let at_before = at - 10n
  let vp = -1
  let vn = -1
  let vpb = -1
  let vnb = -1
  meas tran vp find v(vinp) at=$&at > /dev/null
  meas tran vn find v(vinn) at=$&at > /dev/null
  meas tran vpb find v(vinp) at=$&at_before > /dev/null
  meas tran vnb find v(vinn) at=$&at_before > /dev/null
  let found = found * (vp gt 0) * (vn gt 0) * (vpb gt 0) * (vnb gt 0)
  let thr[j] = (vp - vn + vpb - vnb)/2
  let j = j + 1
end

* Report
if found gt 0
  let thr_hi_mv = thr[0] * 1e3
  let thr_lo_mv = thr[1] * 1e3
  echo "thr_hi_mv = $&thr_hi_mv"
  echo "thr_lo_mv = $&thr_lo_mv"
else
  echo "subadc: a threshold lies outside its ramp or was not found, no figures"
end
.endc
.end
