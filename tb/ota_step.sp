* OTA large-signal steps

* Each OTA steps from reset into its own network four times, to +0.4 V, -0.4 V,
* +0.04 V and -0.04 V of differential residue. OTA1 runs phase A (C1 in feedback, C2 on
* the zero DAC level, C3 of a second array as its load), OTA2 runs phase S (C3
* and C4 flipped around it, C1 and C2 of its array as its load). The phase
* lines come from buffered sources, so both networks switch together.

.param tclk=33.333n
.param tr=100p
.param large=0.4
.param small=0.04

* Step times
* Reset opens first, the sampling switches 0.5 ns later, and the feedback
* switches close after a 1.5 ns gap. The output is read 29 ns later, 0.5 ns
* before the feedback switches open, as the early phases of the stage do.
.param topen1=300n
.param topen2={topen1 + 3*tclk}
.param topen3={topen1 + 6*tclk}
.param topen4={topen1 + 9*tclk}
.param tclose1={topen1 + 2n} tread1={tclose1 + 29n} tend1={tread1 + 0.5n}
.param tclose2={topen2 + 2n} tread2={tclose2 + 29n} tend2={tread2 + 0.5n}
.param tclose3={topen3 + 2n} tread3={tclose3 + 29n} tend3={tread3 + 0.5n}
.param tclose4={topen4 + 2n} tread4={tclose4 + 29n} tend4={tread4 + 0.5n}
.param tstop={tend4 + 2n}

* Cascode sizes of cells/ota.sp
* The replicas below must carry the same sizes as the cascodes they copy.
.param cas_p_w=120u cas_p_l=0.3u cas_p_ng=24
.param cas_n_w=100u cas_n_l=0.5u cas_n_ng=20

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* VCM through 50 ohm
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Step sources through 100 ohm per side, 200 ps edges
* OTA1 samples half its residue, since phase A doubles it. OTA2's capacitors
* take the whole residue, as they take o1 in the stage.
.param vs1a={large/4} vs1b={small/4}
.param vs2a={large/2} vs2b={small/2}
vs1p_src s1p_src 0 pwl(0 0.6 50n 0.6 50.2n {0.6 + vs1a} {tend1} {0.6 + vs1a} {tend1 + 200p} {0.6 - vs1a}
+ {tend2} {0.6 - vs1a} {tend2 + 200p} {0.6 + vs1b} {tend3} {0.6 + vs1b} {tend3 + 200p} {0.6 - vs1b})
vs1n_src s1n_src 0 pwl(0 0.6 50n 0.6 50.2n {0.6 - vs1a} {tend1} {0.6 - vs1a} {tend1 + 200p} {0.6 + vs1a}
+ {tend2} {0.6 + vs1a} {tend2 + 200p} {0.6 - vs1b} {tend3} {0.6 - vs1b} {tend3 + 200p} {0.6 + vs1b})
vs2p_src s2p_src 0 pwl(0 0.6 50n 0.6 50.2n {0.6 + vs2a} {tend1} {0.6 + vs2a} {tend1 + 200p} {0.6 - vs2a}
+ {tend2} {0.6 - vs2a} {tend2 + 200p} {0.6 + vs2b} {tend3} {0.6 + vs2b} {tend3 + 200p} {0.6 - vs2b})
vs2n_src s2n_src 0 pwl(0 0.6 50n 0.6 50.2n {0.6 - vs2a} {tend1} {0.6 - vs2a} {tend1 + 200p} {0.6 + vs2a}
+ {tend2} {0.6 + vs2a} {tend2 + 200p} {0.6 - vs2b} {tend3} {0.6 - vs2b} {tend3 + 200p} {0.6 + vs2b})
rs1p s1p_src s1p 100
rs1n s1n_src s1n 100
rs2p s2p_src s2p 100
rs2n s2n_src s2n 100

* Phase requests
* rst holds both OTAs in reset, trk samples the step sources, act closes the
* feedback networks, and init presets the CMFB during power-up.
vrst rst_l 0 pwl(0 0 20n {dvdd}
+ {topen1} {dvdd} {topen1 + tr} 0 {tend1 + 1n} 0 {tend1 + 1n + tr} {dvdd}
+ {topen2} {dvdd} {topen2 + tr} 0 {tend2 + 1n} 0 {tend2 + 1n + tr} {dvdd}
+ {topen3} {dvdd} {topen3 + tr} 0 {tend3 + 1n} 0 {tend3 + 1n + tr} {dvdd}
+ {topen4} {dvdd} {topen4 + tr} 0)
vtrk trk_l 0 pwl(0 0 20n {dvdd}
+ {topen1 + 0.5n} {dvdd} {topen1 + 0.5n + tr} 0 {tend1 + 1.5n} 0 {tend1 + 1.5n + tr} {dvdd}
+ {topen2 + 0.5n} {dvdd} {topen2 + 0.5n + tr} 0 {tend2 + 1.5n} 0 {tend2 + 1.5n + tr} {dvdd}
+ {topen3 + 0.5n} {dvdd} {topen3 + 0.5n + tr} 0 {tend3 + 1.5n} 0 {tend3 + 1.5n + tr} {dvdd}
+ {topen4 + 0.5n} {dvdd} {topen4 + 0.5n + tr} 0)
vact act_l 0 pwl(0 0
+ {tclose1} 0 {tclose1 + tr} {dvdd} {tend1} {dvdd} {tend1 + tr} 0
+ {tclose2} 0 {tclose2 + tr} {dvdd} {tend2} {dvdd} {tend2 + tr} 0
+ {tclose3} 0 {tclose3 + tr} {dvdd} {tend3} {dvdd} {tend3 + tr} 0
+ {tclose4} 0 {tclose4 + tr} {dvdd} {tend4} {dvdd} {tend4 + tr} 0)
vinit init_l 0 pwl(0 0 20n {dvdd} 250n {dvdd} {250n + tr} 0)
von on_l 0 pwl(0 0 20n {dvdd})
vpd pd_l 0 0

* Buffer the requests on dvdd
xbuf_rst rst rst_l dvdd 0 sg13g2_buf_4
xinv_rst rstb rst_l dvdd 0 sg13g2_inv_4
xbuf_trk trk trk_l dvdd 0 sg13g2_buf_4
xinv_trk trkb trk_l dvdd 0 sg13g2_inv_4
xbuf_act act act_l dvdd 0 sg13g2_buf_4
xinv_act actb act_l dvdd 0 sg13g2_inv_4
xbuf_init init init_l dvdd 0 sg13g2_buf_4
xinv_init initb init_l dvdd 0 sg13g2_inv_4
xbuf_on on on_l dvdd 0 sg13g2_buf_4
xinv_on onb on_l dvdd 0 sg13g2_inv_4
xbuf_pd pd pd_l dvdd 0 sg13g2_buf_4

* Bias and OTAs
* Each OTA charges its refresh capacitors while active and shares them in
* reset, as both do in the stage.
xbias vdd 0 pd vbn vbnc vbp vbpc vcmfb vbsa bias
xota1 vdd 0 x1p x1n o1p o1n vcm vbn vbnc vbp vbpc vcmfb act actb rst rstb init initb pd ota
xota2 vdd 0 x2p x2n o2p o2n vcm vbn vbnc vbp vbpc vcmfb act actb rst rstb init initb pd ota

* OTA1 network, phase A
* Array 1 gives C1 and C2 of OTA1 and C3 as its load. C4 of array 1 is idle.
xarr1 x1p c1pb x1p c2pb l3pt l3pb vcm vcm x1n c1nb x1n c2nb l3nt l3nb vcm vcm 0 caparray
xr1pn o1p rst x1p 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ reset switch of the stage
xr1pp o1p rstb x1p vdd sg13_lv_pmos w=30u l=0.13u ng=3
xr1nn o1n rst x1n 0 sg13_lv_nmos w=30u l=0.13u ng=3
xr1np o1n rstb x1n vdd sg13_lv_pmos w=30u l=0.13u ng=3
xt1pn s1p trk c1pb 0 sg13_lv_nmos w=10u l=0.13u ng=1 $ input switches of the stage
xt1pp s1p trkb c1pb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xt2pn s1p trk c2pb 0 sg13_lv_nmos w=10u l=0.13u ng=1
xt2pp s1p trkb c2pb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xt1nn s1n trk c1nb 0 sg13_lv_nmos w=10u l=0.13u ng=1
xt1np s1n trkb c1nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xt2nn s1n trk c2nb 0 sg13_lv_nmos w=10u l=0.13u ng=1
xt2np s1n trkb c2nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xf1pn o1p act c1pb 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback switches of the stage
xf1pp o1p actb c1pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xf1nn o1n act c1nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xf1np o1n actb c1nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xd2pn vcm act c2pb 0 sg13_lv_nmos w=10u l=0.13u ng=1 $ zero DAC level
xd2pp vcm actb c2pb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xd2nn vcm act c2nb 0 sg13_lv_nmos w=10u l=0.13u ng=1
xd2np vcm actb c2nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xl3pn o1p act l3pb 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ C3 samples o1
xl3pp o1p actb l3pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl3nn o1n act l3nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xl3np o1n actb l3nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl3tpn vcm on l3pt 0 sg13_lv_nmos w=20u l=0.13u ng=2 $ its top on the reset OTA2
xl3tpp vcm onb l3pt vdd sg13_lv_pmos w=20u l=0.13u ng=2
xl3tnn vcm on l3nt 0 sg13_lv_nmos w=20u l=0.13u ng=2
xl3tnp vcm onb l3nt vdd sg13_lv_pmos w=20u l=0.13u ng=2
xw1p o1p 0 cparasitic c=50f $ wire and sub-ADC mux
xw1n o1n 0 cparasitic c=50f

* OTA2 network, phase S
* Array 2 gives C3 and C4 of OTA2 and C1 and C2 as its load.
xarr2 l1pt l1pb l1pt l2pb c3pt c3pb c4pt c4pb l1nt l1nb l1nt l2nb c3nt c3nb c4nt c4nb 0 caparray
xr2pn o2p rst x2p 0 sg13_lv_nmos w=50u l=0.13u ng=5 $ reset switch of the stage
xr2pp o2p rstb x2p vdd sg13_lv_pmos w=50u l=0.13u ng=5
xr2nn o2n rst x2n 0 sg13_lv_nmos w=50u l=0.13u ng=5
xr2np o2n rstb x2n vdd sg13_lv_pmos w=50u l=0.13u ng=5
xu3pn x2p on c3pt 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ top switches of the stage
xu3pp x2p onb c3pt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xu4pn x2p on c4pt 0 sg13_lv_nmos w=30u l=0.13u ng=3
xu4pp x2p onb c4pt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xu3nn x2n on c3nt 0 sg13_lv_nmos w=30u l=0.13u ng=3
xu3np x2n onb c3nt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xu4nn x2n on c4nt 0 sg13_lv_nmos w=30u l=0.13u ng=3
xu4np x2n onb c4nt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xp3pn s2p trk c3pb 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ bottoms sample the residue
xp3pp s2p trkb c3pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xp4pn s2p trk c4pb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xp4pp s2p trkb c4pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xp3nn s2n trk c3nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xp3np s2n trkb c3nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xp4nn s2n trk c4nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xp4np s2n trkb c4nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xb3pn o2p act c3pb 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ bottoms flipped onto o2
xb3pp o2p actb c3pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xb4pn o2p act c4pb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xb4pp o2p actb c4pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xb3nn o2n act c3nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xb3np o2n actb c3nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xb4nn o2n act c4nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xb4np o2n actb c4nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl1pn o2p act l1pb 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ C1 and C2 sample o2
xl1pp o2p actb l1pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl2pn o2p act l2pb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xl2pp o2p actb l2pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl1nn o2n act l1nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xl1np o2n actb l1nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl2nn o2n act l2nb 0 sg13_lv_nmos w=30u l=0.13u ng=3
xl2np o2n actb l2nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl1tpn vcm on l1pt 0 sg13_lv_nmos w=30u l=0.13u ng=3 $ their tops on the reset OTA1
xl1tpp vcm onb l1pt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xl1tnn vcm on l1nt 0 sg13_lv_nmos w=30u l=0.13u ng=3
xl1tnp vcm onb l1nt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xw2p o2p 0 cparasitic c=25f
xw2n o2n 0 cparasitic c=25f

* Copy the cascodes to read their currents
* Extracted devices carry no names that a probe can reach, so each cascode has a
* replica whose terminals follow the real ones through unity voltage sources.
* Its current is the channel current plus the replica's own drain charging,
* which stays under a few uA at the slew rates of these steps.
.subckt cas_p drain gate source vdd cw=1u cl=1u cng=1
ed dr 0 drain 0 1
vi dr drm 0
eg gr 0 gate 0 1
es sr 0 source 0 1
xm drm gr sr vdd sg13_lv_pmos w={cw} l={cl} ng={cng}
.ends cas_p
.subckt cas_n drain gate source cw=1u cl=1u cng=1
ed dr 0 drain 0 1
vi dr drm 0
eg gr 0 gate 0 1
es sr 0 source 0 1
xm drm gr sr 0 sg13_lv_nmos w={cw} l={cl} ng={cng}
.ends cas_n
xq1pp o1p xota1.gpp xota1.fp vdd cas_p cw={cas_p_w} cl={cas_p_l} cng={cas_p_ng}
xq1pn o1n xota1.gpn xota1.fn vdd cas_p cw={cas_p_w} cl={cas_p_l} cng={cas_p_ng}
xq1np o1p xota1.gnp xota1.sp cas_n cw={cas_n_w} cl={cas_n_l} cng={cas_n_ng}
xq1nn o1n xota1.gnn xota1.sn cas_n cw={cas_n_w} cl={cas_n_l} cng={cas_n_ng}
xq2pp o2p xota2.gpp xota2.fp vdd cas_p cw={cas_p_w} cl={cas_p_l} cng={cas_p_ng}
xq2pn o2n xota2.gpn xota2.fn vdd cas_p cw={cas_p_w} cl={cas_p_l} cng={cas_p_ng}
xq2np o2p xota2.gnp xota2.sp cas_n cw={cas_n_w} cl={cas_n_l} cng={cas_n_ng}
xq2nn o2n xota2.gnn xota2.sn cas_n cw={cas_n_w} cl={cas_n_l} cng={cas_n_ng}

.csparam tclose1={tclose1} tread1={tread1} tclose2={tclose2} tread2={tread2}
.csparam large={large} small={small}
.csparam tclose3={tclose3} tread3={tread3} tclose4={tclose4} tread4={tread4}

.tran 0.5n {tstop} uic

.control
set num_threads=1
save o1p o1n o2p o2n act
+ v.xq1pp.vi#branch v.xq1pn.vi#branch v.xq1np.vi#branch v.xq1nn.vi#branch
+ v.xq2pp.vi#branch v.xq2pn.vi#branch v.xq2np.vi#branch v.xq2nn.vi#branch
echo "ota_step: running two steps of each OTA"
run

* Take each cascode current in uA
* The PMOS replicas source current out of their drains, the NMOS ones sink it.
echo "ota_step: measuring"
let c1pp = -1e6*v.xq1pp.vi#branch
let c1pn = -1e6*v.xq1pn.vi#branch
let c1np = 1e6*v.xq1np.vi#branch
let c1nn = 1e6*v.xq1nn.vi#branch
let c2pp = -1e6*v.xq2pp.vi#branch
let c2pn = -1e6*v.xq2pn.vi#branch
let c2np = 1e6*v.xq2np.vi#branch
let c2nn = 1e6*v.xq2nn.vi#branch
let o1d = v(o1p) - v(o1n)
let o2d = v(o2p) - v(o2n)

* Lowest cascode current at rest and while each network is closed
let lo1 = 1e9
let lo2 = 1e9
let rest1 = 1e9
let rest2 = 1e9
let t_rest = tclose1 - 10e-9
foreach dev pp pn np nn
  foreach ota 1 2
    meas tran idle find c$ota$dev at=$&t_rest
    if ($ota eq 1) & (idle < rest1)
      let rest1 = idle
    end
    if ($ota eq 2) & (idle < rest2)
      let rest2 = idle
    end
    foreach window 1 2 3 4
      let t_from = tclose$window
      let t_to = tread$window
      let inside = (time ge t_from) & (time le t_to)
      let low = vecmin(c$ota$dev + 1e9*(1 - inside))
      if ($ota eq 1) & (low < lo1)
        let lo1 = low
      end
      if ($ota eq 2) & (low < lo2)
        let lo2 = low
      end
    end
  end
end

* Read each output 0.5 ns before its network opens
meas tran o1_1 find o1d at=$&tread1
meas tran o2_1 find o2d at=$&tread1
meas tran o1_2 find o1d at=$&tread2
meas tran o2_2 find o2d at=$&tread2
meas tran o1_3 find o1d at=$&tread3
meas tran o2_3 find o2d at=$&tread3
meas tran o1_4 find o1d at=$&tread4
meas tran o2_4 find o2d at=$&tread4

* Signed errors of the step pairs, and the offset they share
* Each pair's half difference cancels the offset, which is printed apart.
let e1_large = 100*((o1_1 - o1_2)/(2*large) - 1)
let e1_small = 100*((o1_3 - o1_4)/(2*small) - 1)
let e2_large = 100*((o2_1 - o2_2)/(2*large) - 1)
let e2_small = 100*((o2_3 - o2_4)/(2*small) - 1)
let e1 = max(abs(e1_large), abs(e1_small))
let e2 = max(abs(e2_large), abs(e2_small))
let v1 = 1e6*(o1_1 + o1_2 + o1_3 + o1_4)/4
let v2 = 1e6*(o2_1 + o2_2 + o2_3 + o2_4)/4

* Print the sizes, then OTA1 and OTA2
let size_small = 1000*small
let size_large = 1000*large
echo "step_small_mv = $&size_small"
echo "step_large_mv = $&size_large"
echo "i_cascode_rest_ua = $&rest1"
echo "i_cascode_min_ua = $&lo1"
echo "err_large_signed_pct = $&e1_large"
echo "err_small_signed_pct = $&e1_small"
echo "err1_pct = $&e1"
echo "offset_uv = $&v1"
echo "i_cascode_rest_ua = $&rest2"
echo "i_cascode_min_ua = $&lo2"
echo "err_large_signed_pct = $&e2_large"
echo "err_small_signed_pct = $&e2_small"
echo "err2_pct = $&e2"
echo "offset_uv = $&v2"
.endc
.end
