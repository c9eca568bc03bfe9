* Leabit phase generator testbench

.param tc=33.333n
.param t0=5n
.param te=0.2n
.param tr=0.1n

* Supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Clock through 50 ohm, 200 ps edges
vclk clk_src 0 pulse(0 {dvdd} {t0} 200p 200p {tc/2 - 200p} {tc})
rclk clk_src clk 50

* Requests for clocks 0 to 14
* Clocks 0 and 1 track (cmp_en in clock 1), then A H S A H, then track
* again. pd is high in clocks 9 to 12 while trk stays requested.
vtrk trk_src 0 pwl(0 {dvdd} {t0+2*tc+te} {dvdd} {t0+2*tc+te+tr} 0
+ {t0+7*tc+te} 0 {t0+7*tc+te+tr} {dvdd})
va a_src 0 pwl(0 0 {t0+2*tc+te} 0 {t0+2*tc+te+tr} {dvdd}
+ {t0+3*tc+te} {dvdd} {t0+3*tc+te+tr} 0
+ {t0+5*tc+te} 0 {t0+5*tc+te+tr} {dvdd}
+ {t0+6*tc+te} {dvdd} {t0+6*tc+te+tr} 0)
vh h_src 0 pwl(0 0 {t0+3*tc+te} 0 {t0+3*tc+te+tr} {dvdd}
+ {t0+4*tc+te} {dvdd} {t0+4*tc+te+tr} 0
+ {t0+6*tc+te} 0 {t0+6*tc+te+tr} {dvdd}
+ {t0+7*tc+te} {dvdd} {t0+7*tc+te+tr} 0)
vs s_src 0 pwl(0 0 {t0+4*tc+te} 0 {t0+4*tc+te+tr} {dvdd}
+ {t0+5*tc+te} {dvdd} {t0+5*tc+te+tr} 0)
vcmp cmp_src 0 pwl(0 0 {t0+1*tc+te} 0 {t0+1*tc+te+tr} {dvdd}
+ {t0+2*tc+te} {dvdd} {t0+2*tc+te+tr} 0
+ {t0+3*tc+te} 0 {t0+3*tc+te+tr} {dvdd}
+ {t0+4*tc+te} {dvdd} {t0+4*tc+te+tr} 0
+ {t0+6*tc+te} 0 {t0+6*tc+te+tr} {dvdd}
+ {t0+7*tc+te} {dvdd} {t0+7*tc+te+tr} 0)
vpd pd_src 0 pwl(0 0 {t0+9*tc+te} 0 {t0+9*tc+te+tr} {dvdd}
+ {t0+13*tc+te} {dvdd} {t0+13*tc+te+tr} 0)

* Request buffers on dvdd
xbuf_trk trk trk_src dvdd 0 sg13g2_buf_4
xbuf_a a a_src dvdd 0 sg13g2_buf_4
xbuf_h h h_src dvdd 0 sg13g2_buf_4
xbuf_s s s_src dvdd 0 sg13g2_buf_4
xbuf_cmp cmp_en cmp_src dvdd 0 sg13g2_buf_4
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_4

* Request wires
xw_trk trk 0 cparasitic c=10f
xw_a a 0 cparasitic c=10f
xw_h h 0 cparasitic c=10f
xw_s s 0 cparasitic c=10f
xw_cmp cmp_en 0 cparasitic c=10f
xw_pd pd 0 cparasitic c=10f

* Phase generator
xdut vdd 0 clk pd trk s a h cmp_en
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b strobe
+ phasegen

* Load each line with its switch gates
* The plates stand for the gate widths of the switch network, the sub-ADC mux
* and the OTA refresh switches at about 1.1 fF per um. Each complement carries
* the same load as its phase.
xl_ptrk ptrk 0 cap_cmim w=5.4u l=5.4u
xl_ptrkb ptrkb 0 cap_cmim w=5.4u l=5.4u
xl_pa pa 0 cap_cmim w=9.1u l=9.1u
xl_pab pab 0 cap_cmim w=9.1u l=9.1u
xl_ph ph 0 cap_cmim w=8.9u l=8.9u
xl_phb phb 0 cap_cmim w=8.9u l=8.9u
xl_ps ps 0 cap_cmim w=14.1u l=14.1u
xl_psb psb 0 cap_cmim w=14.1u l=14.1u
xl_pr2 pr2 0 cap_cmim w=6.5u l=6.5u
xl_pr2b pr2b 0 cap_cmim w=6.5u l=6.5u
xl_ptrke ptrke 0 cap_cmim w=6.5u l=6.5u
xl_ptrkeb ptrkeb 0 cap_cmim w=6.5u l=6.5u
xl_pae pae 0 cap_cmim w=4.4u l=4.4u
xl_paeb paeb 0 cap_cmim w=4.4u l=4.4u
xl_phe phe 0 cap_cmim w=4.4u l=4.4u
xl_pheb pheb 0 cap_cmim w=4.4u l=4.4u
xl_pse pse 0 cap_cmim w=6.5u l=6.5u
xl_pseb pseb 0 cap_cmim w=6.5u l=6.5u

* Load the sub-ADC mux with its wires and the two comparator clock inputs
xsub_ptrk ptrk 0 cparasitic c=40f
xsub_ptrkb ptrkb 0 cparasitic c=40f
xsub_ph ph 0 cparasitic c=40f
xsub_phb phb 0 cparasitic c=40f
xl_strobe strobe 0 cap_cmim w=5.1u l=5.1u

* Phase wires across the switch array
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
xw_strobe strobe 0 cparasitic c=10f

* Skip the first plain Newton pass, because at slow_cold it diverged to
* NaN and left no start for gmin stepping.
.option noopiter

.control
set num_threads=1
save vdd#branch vdd clk ptrk ptrke ptrkeb pa pae paeb ph phe pheb ps pse pseb pr2 strobe
tran 100p 505n
rusage totcputime
let half = 0.5*v(vdd)[0]
let tclk = 33.333n
let tfirst = 5n

* Measure the phase edges at vdd/2
echo "phasegen: measuring edges"
let f_trk1 = -1
let f_trk2 = -1
let f_a1 = -1
let f_a2 = -1
let f_h1 = -1
let f_h2 = -1
let f_s1 = -1
let f_pr21 = -1
let r_a1 = -1
let r_a2 = -1
let r_h1 = -1
let r_h2 = -1
let r_s1 = -1
let r_trk1 = -1
let r_pr21 = -1
meas tran f_trk1 when v(ptrk)=$&half fall=1 > /dev/null
meas tran f_trk2 when v(ptrk)=$&half fall=2 > /dev/null
meas tran f_a1 when v(pa)=$&half fall=1 > /dev/null
meas tran f_a2 when v(pa)=$&half fall=2 > /dev/null
meas tran f_h1 when v(ph)=$&half fall=1 > /dev/null
meas tran f_h2 when v(ph)=$&half fall=2 > /dev/null
meas tran f_s1 when v(ps)=$&half fall=1 > /dev/null
meas tran f_pr21 when v(pr2)=$&half fall=1 > /dev/null
meas tran r_a1 when v(pa)=$&half rise=1 > /dev/null
meas tran r_a2 when v(pa)=$&half rise=2 > /dev/null
meas tran r_h1 when v(ph)=$&half rise=1 > /dev/null
meas tran r_h2 when v(ph)=$&half rise=2 > /dev/null
meas tran r_s1 when v(ps)=$&half rise=1 > /dev/null
meas tran r_trk1 when v(ptrk)=$&half rise=1 > /dev/null
meas tran r_pr21 when v(pr2)=$&half rise=1 > /dev/null

* Measure the early falls
let e_trk1 = -1
let e_a1 = -1
let e_a2 = -1
let e_h1 = -1
let e_h2 = -1
let e_s1 = -1
meas tran e_trk1 when v(ptrke)=$&half fall=1 > /dev/null
meas tran e_a1 when v(pae)=$&half fall=1 > /dev/null
meas tran e_a2 when v(pae)=$&half fall=2 > /dev/null
meas tran e_h1 when v(phe)=$&half fall=1 > /dev/null
meas tran e_h2 when v(phe)=$&half fall=2 > /dev/null
meas tran e_s1 when v(pse)=$&half fall=1 > /dev/null

* Measure the early ramps, 10 % to 90 %
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let ramps = vector(8)
let ramp_found = 1
let ramp_index = 0
foreach line ptrke pae phe pse
  let t_hi = -1
  let t_lo = -1
  meas tran t_hi when v($line)=$&hi fall=1 > /dev/null
  meas tran t_lo when v($line)=$&lo fall=1 > /dev/null
  let ramp_found = ramp_found * (t_hi gt 0) * (t_lo gt 0)
  let ramps[ramp_index] = t_lo - t_hi
  let ramp_index = ramp_index + 1
end
foreach line ptrkeb paeb pheb pseb
  let t_hi = -1
  let t_lo = -1
  meas tran t_lo when v($line)=$&lo rise=1 > /dev/null
  meas tran t_hi when v($line)=$&hi rise=1 > /dev/null
  let ramp_found = ramp_found * (t_hi gt 0) * (t_lo gt 0)
  let ramps[ramp_index] = t_hi - t_lo
  let ramp_index = ramp_index + 1
end

* Measure the strobes
let sr1 = -1
let sr2 = -1
let sr3 = -1
let sf1 = -1
let sf2 = -1
let sf3 = -1
meas tran sr1 when v(strobe)=$&half rise=1 > /dev/null
meas tran sr2 when v(strobe)=$&half rise=2 > /dev/null
meas tran sr3 when v(strobe)=$&half rise=3 > /dev/null
meas tran sf1 when v(strobe)=$&half fall=1 > /dev/null
meas tran sf2 when v(strobe)=$&half fall=2 > /dev/null
meas tran sf3 when v(strobe)=$&half fall=3 > /dev/null

* Measure supply current, awake over A H S A H and asleep in clocks 11 and 12
let run_from = tfirst + 2*tclk
let run_to = tfirst + 7*tclk
let sleep_from = tfirst + 11*tclk
let sleep_to = tfirst + 13*tclk
let i_run = 1
let i_sleep = 1
meas tran i_run avg vdd#branch from=$&run_from to=$&run_to > /dev/null
meas tran i_sleep avg vdd#branch from=$&sleep_from to=$&sleep_to > /dev/null

* Check that every measure found its edge
echo "phasegen: checking measures"
let found = (f_trk1 gt 0) * (f_trk2 gt 0) * (f_a1 gt 0) * (f_a2 gt 0) * (f_h1 gt 0) * (f_h2 gt 0)
let found = found * (f_s1 gt 0) * (f_pr21 gt 0) * (r_a1 gt 0) * (r_a2 gt 0) * (r_h1 gt 0)
let found = found * (r_h2 gt 0) * (r_s1 gt 0) * (r_trk1 gt 0) * (r_pr21 gt 0)
let found = found * (e_trk1 gt 0) * (e_a1 gt 0) * (e_a2 gt 0) * (e_h1 gt 0) * (e_h2 gt 0) * (e_s1 gt 0)
let found = found * (sr3 gt 0) * (sf3 gt 0) * (i_run lt 1) * (i_sleep lt 1) * ramp_found

if found gt 0
  * Gaps between main phases in frame order, and both ps edges against pr2
  let gaps = vector(8)
  let gaps[0] = r_a1 - f_trk1
  let gaps[1] = r_h1 - f_a1
  let gaps[2] = r_s1 - f_h1
  let gaps[3] = r_a2 - f_s1
  let gaps[4] = r_h2 - f_a2
  let gaps[5] = r_trk1 - f_h2
  let gaps[6] = r_s1 - f_pr21
  let gaps[7] = r_pr21 - f_s1
  let gap_ns = vecmin(gaps) * 1e9
  let gap_max_ns = vecmax(gaps) * 1e9

  * Early lead over the main fall
  let leads = vector(6)
  let leads[0] = f_trk1 - e_trk1
  let leads[1] = f_a1 - e_a1
  let leads[2] = f_a2 - e_a2
  let leads[3] = f_h1 - e_h1
  let leads[4] = f_h2 - e_h2
  let leads[5] = f_s1 - e_s1
  let early_ns = vecmin(leads) * 1e9

  * Strobe widths
  let widths = vector(3)
  let widths[0] = sf1 - sr1
  let widths[1] = sf2 - sr2
  let widths[2] = sf3 - sr3
  let strobe_ns = vecmin(widths) * 1e9
  let strobe_max_ns = vecmax(widths) * 1e9

  let ramp_ns = vecmin(ramps) * 1e9
  let ramp_max_ns = vecmax(ramps) * 1e9

  let i_pd_ua = -i_sleep * 1e6
  let p_uw = -i_run * v(vdd)[0] * 1e6

  echo "gap_ns = $&gap_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "early_ns = $&early_ns"
  echo "ramp_ns = $&ramp_ns"
  echo "ramp_max_ns = $&ramp_max_ns"
  echo "strobe_ns = $&strobe_ns"
  echo "strobe_max_ns = $&strobe_max_ns"
  echo "i_pd_ua = $&i_pd_ua"
  echo "p_uw = $&p_uw"
else
  echo "phasegen: an edge or a current was not found, no figures"
end
.endc
.end
