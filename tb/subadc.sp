* Leabit sub-ADC testbench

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

* Thresholds of the decision slots
* The first run has the nominal ones. The second reruns the slots 5 mV either
* side of the thresholds that the first run's ramps found at 0.6 V of common
* mode, so each decision has its overdrive whatever the comparator's offset.
.param thh=0.1 thl=-0.1

* Input through 100 ohm per side, 200 ps edges
* Slots of 20 ns from 5 ns, two strobes each, at thl - 5 mV, thl + 5 mV,
* thl - 5 mV, thh - 5 mV, thh + 5 mV and thh - 5 mV. Then six ramps of 2 mV a
* strobe from 250 ns, 270 ns each, for the upper and lower threshold at
* 0.57 V, 0.6 V and 0.63 V of common mode.
vinp_src inp_src 0 pwl(0 {0.6+(thl-5m)/2} 25n {0.6+(thl-5m)/2} 25.2n {0.6+(thl+5m)/2}
+ 45n {0.6+(thl+5m)/2} 45.2n {0.6+(thl-5m)/2} 65n {0.6+(thl-5m)/2} 65.2n {0.6+(thh-5m)/2}
+ 85n {0.6+(thh-5m)/2} 85.2n {0.6+(thh+5m)/2} 105n {0.6+(thh+5m)/2} 105.2n {0.6+(thh-5m)/2}
+ 245n {0.6+(thh-5m)/2} 245.2n 0.6065 515n 0.6335 515.2n 0.5065 785n 0.5335
+ 785.2n 0.6365 1055n 0.6635 1055.2n 0.5365 1325n 0.5635
+ 1325.2n 0.6665 1595n 0.6935 1595.2n 0.5665 1865n 0.5935)
vinn_src inn_src 0 pwl(0 {0.6-(thl-5m)/2} 25n {0.6-(thl-5m)/2} 25.2n {0.6-(thl+5m)/2}
+ 45n {0.6-(thl+5m)/2} 45.2n {0.6-(thl-5m)/2} 65n {0.6-(thl-5m)/2} 65.2n {0.6-(thh-5m)/2}
+ 85n {0.6-(thh-5m)/2} 85.2n {0.6-(thh+5m)/2} 105n {0.6-(thh+5m)/2} 105.2n {0.6-(thh-5m)/2}
+ 245n {0.6-(thh-5m)/2} 245.2n 0.5335 515n 0.5065 515.2n 0.6335 785n 0.6065
+ 785.2n 0.5635 1055n 0.5365 1055.2n 0.6635 1325n 0.6365
+ 1325.2n 0.5935 1595n 0.5665 1595.2n 0.6935 1865n 0.6665)
rinp inp_src vinp 100
rinn inn_src vinn 100

* OTA1 output stand-in through 300 ohm, the same six slots from 125 ns
vo1p_src o1p_src 0 pwl(0 0.6 125n 0.6 125.2n {0.6+(thl-5m)/2} 145n {0.6+(thl-5m)/2}
+ 145.2n {0.6+(thl+5m)/2} 165n {0.6+(thl+5m)/2} 165.2n {0.6+(thl-5m)/2} 185n {0.6+(thl-5m)/2}
+ 185.2n {0.6+(thh-5m)/2} 205n {0.6+(thh-5m)/2} 205.2n {0.6+(thh+5m)/2} 225n {0.6+(thh+5m)/2}
+ 225.2n {0.6+(thh-5m)/2})
vo1n_src o1n_src 0 pwl(0 0.6 125n 0.6 125.2n {0.6-(thl-5m)/2} 145n {0.6-(thl-5m)/2}
+ 145.2n {0.6-(thl+5m)/2} 165n {0.6-(thl+5m)/2} 165.2n {0.6-(thl-5m)/2} 185n {0.6-(thl-5m)/2}
+ 185.2n {0.6-(thh-5m)/2} 205n {0.6-(thh-5m)/2} 205.2n {0.6-(thh+5m)/2} 225n {0.6-(thh+5m)/2}
+ 225.2n {0.6-(thh-5m)/2})
ro1p o1p_src o1p 300
ro1n o1n_src o1n 300

* Phases and strobe on dvdd
* Track until 122 ns, phase H from 124 ns to 242 ns, track again from 244 ns
* to 1890 ns, then pd. The strobe rises every 10 ns from 10 ns to 1860 ns.
vptrk ptrk_src 0 pwl(0 {dvdd} 122n {dvdd} 122.2n 0 244n 0 244.2n {dvdd} 1890n {dvdd} 1890.2n 0)
vptrkb ptrkb_src 0 pwl(0 0 122n 0 122.2n {dvdd} 244n {dvdd} 244.2n 0 1890n 0 1890.2n {dvdd})
vph ph_src 0 pwl(0 0 124n 0 124.2n {dvdd} 242n {dvdd} 242.2n 0)
vphb phb_src 0 pwl(0 {dvdd} 124n {dvdd} 124.2n 0 242n 0 242.2n {dvdd})
vstrobe strobe_src 0 pulse(0 {dvdd} 10n 200p 200p 4.8n 10n 186)
vpd pd_src 0 pwl(0 0 1892n 0 1892.2n {dvdd})
xbuf_ptrk ptrk ptrk_src dvdd 0 sg13g2_buf_4
xbuf_ptrkb ptrkb ptrkb_src dvdd 0 sg13g2_buf_4
xbuf_ph ph ph_src dvdd 0 sg13g2_buf_4
xbuf_phb phb phb_src dvdd 0 sg13g2_buf_4
xbuf_strobe strobe strobe_src dvdd 0 sg13g2_buf_4
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_4

* Tail current from the bias block
* The bias runs from its own source, so the supply currents below are the
* sub-ADC's with its 5 uA tail reference left out.
vddb vddb 0 {vdd}
xbias vddb 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias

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
save vdd#branch vrefp_src#branch vdd vinp vinn strobe dh dl
tran 100p 1970n
rusage totcputime
let half = 0.5*v(vdd)[0]
let found = 1

* Measure the thresholds from the first flip of each ramp
* A ramp flips its latch at strobe i, so the threshold lies between the inputs
* at strobes i - 1 and i. The lower ramps start with a falling dl, so only a
* rising edge counts.
echo "subadc: measuring thresholds"
let thr = vector(6)
let j = 0
while j lt 6
  let ramp = 250n + j*270n
  let td = ramp + 1n
  let flip = -1
  if j % 2 eq 0
    meas tran flip when v(dh)=$&half rise=1 td=$&td > /dev/null
  else
    meas tran flip when v(dl)=$&half rise=1 td=$&td > /dev/null
  end
  let step = floor((flip - ramp)/10n)
  let found = found * (flip gt td) * (step ge 1) * (step le 26)
  let at = ramp + step*10n + 0.1n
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

* Measure supply and reference currents, strobed, quiet and asleep
let i_run = 1
let i_quiet = 1
let i_sleep = 1
let i_ref = 1
let i_ref_sleep = 1
meas tran i_run avg vdd#branch from=250n to=650n > /dev/null
meas tran i_quiet avg vdd#branch from=1870n to=1890n > /dev/null
meas tran i_sleep avg vdd#branch from=1910n to=1960n > /dev/null
meas tran i_ref avg vrefp_src#branch from=250n to=650n > /dev/null
meas tran i_ref_sleep avg vrefp_src#branch from=1910n to=1960n > /dev/null
let found = found * (i_run lt 1) * (i_quiet lt 1) * (i_sleep lt 1) * (i_ref lt 1) * (i_ref_sleep lt 1)

* Report, with the strobe energy scaled to 10 strobes in each 32-clock frame
if found gt 0
  let thr_hi_mv = thr[2] * 1e3
  let thr_lo_mv = thr[3] * 1e3
  let i_pd_ua = -i_sleep * 1e6
  let i_ref_pd_ua = -i_ref_sleep * 1e6
  let i_ref_ua = -i_ref * 1e6
  let e_strobe = (i_quiet - i_run) * v(vdd)[0] * 10n
  let p_uw = (-i_quiet * v(vdd)[0] + e_strobe * 9.375e6 + 0.4 * i_ref_ua * 1e-6) * 1e6
  echo "thr_hi_mv = $&thr_hi_mv"
  echo "thr_lo_mv = $&thr_lo_mv"
  let j = 0
  while j lt 6
    let cm = 0.57 + 0.03*floor(j/2)
    let target = 0.1 - 0.2*(j % 2)
    let th_error_mv = abs(thr[j] - target) * 1e3
    echo "subadc: common mode $&cm V, threshold $&target V"
    echo "th_error_mv = $&th_error_mv"
    let j = j + 1
  end
  echo "i_pd_ua = $&i_pd_ua"
  echo "i_ref_pd_ua = $&i_ref_pd_ua"
  echo "i_ref_ua = $&i_ref_ua"
  echo "p_uw = $&p_uw"

  * Rerun the decision slots about the thresholds found
  let thh_found = thr[2]
  let thl_found = thr[3]
  echo "subadc: decisions 5 mV either side of $&thr_hi_mv mV and $&thr_lo_mv mV"
  alterparam thh = $&thh_found
  alterparam thl = $&thl_found
  reset
  tran 100p 245n
  rusage totcputime
  let half = 0.5*v(vdd)[0]
  let found = 1

  * Measure the decisions, slot start as td
  * Each slot names its output (1 for dh, 0 for dl) and its edge (1 rising,
  * 0 falling). Every entry is set, because vector(9) counts from 0 to 8. An
  * edge is measured only if the output stands on the other side at the slot
  * start and reaches the new side later, because a failed measure stops the
  * figures of the whole run.
  echo "subadc: measuring decisions"
  let starts = vector(9)
  let starts[0] = 25n
  let starts[1] = 45n
  let starts[2] = 85n
  let starts[3] = 105n
  let starts[4] = 125n
  let starts[5] = 145n
  let starts[6] = 165n
  let starts[7] = 205n
  let starts[8] = 225n
  let outputs = vector(9)
  let outputs[0] = 0
  let outputs[1] = 0
  let outputs[2] = 1
  let outputs[3] = 1
  let outputs[4] = 0
  let outputs[5] = 0
  let outputs[6] = 0
  let outputs[7] = 1
  let outputs[8] = 1
  let rising = vector(9)
  let rising[0] = 1
  let rising[1] = 0
  let rising[2] = 1
  let rising[3] = 0
  let rising[4] = 0
  let rising[5] = 1
  let rising[6] = 0
  let rising[7] = 1
  let rising[8] = 0
  let decide = vector(9)
  let found = 1
  let k = 0
  while k lt 9
    let td = starts[k]
    let ts = -1
    let to = -1
    let level = -1
    meas tran ts when v(strobe)=$&half rise=1 td=$&td > /dev/null
    if outputs[k] eq 1
      let high = v(dh) gt half
      meas tran level find v(dh) at=$&td > /dev/null
    else
      let high = v(dl) gt half
      meas tran level find v(dl) at=$&td > /dev/null
    end
    let after = time gt td
    if rising[k] eq 1
      let seen = (level lt half) * (vecmax(after * high) gt 0)
    else
      let seen = (level gt half) * (vecmax(after * (1 - high)) gt 0)
    end
    if seen eq 0
      echo "subadc: the decision of the slot from $&td s was not seen"
    else
      if outputs[k] eq 1
        if rising[k] eq 1
          meas tran to when v(dh)=$&half rise=1 td=$&td > /dev/null
        else
          meas tran to when v(dh)=$&half fall=1 td=$&td > /dev/null
        end
      else
        if rising[k] eq 1
          meas tran to when v(dl)=$&half rise=1 td=$&td > /dev/null
        else
          meas tran to when v(dl)=$&half fall=1 td=$&td > /dev/null
        end
      end
    end
    let found = found * (ts gt 0) * (to gt 0)
    let decide[k] = to - ts
    let k = k + 1
  end

  if found gt 0
    let t_decide_ns = vecmax(decide) * 1e9
    echo "t_decide_ns = $&t_decide_ns"
  else
    echo "subadc: a decision about the thresholds found was not seen, no decision time"
  end
else
  echo "subadc: a flip or a current was not found, no figures"
end
.endc
.end
