* Bias with a mixed reference
.subckt bias vdd vss pd vbn vbnc vbp vbpc vcmfb vbsa

* Set the constant-gm current
xq1 nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 23 uA at typical
xq2 pg nb nr vss sg13_lv_nmos w=40u l=1u ng=8 $ K = 4
xr0 nr nrs vss rppd w=2u l=28u
xq0 nrs pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ opens the core in power-down, where xq2 leaked 0.6 uA at fast_hot
xq3 pg pg vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
xq4 nb pg vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2

* Set the VGS over R current
xv1 vd vg vss vss sg13_lv_nmos w=4u l=1u ng=1 $ its VGS across xrv sets 7 uA at typical
xv2 pv vd vg vss sg13_lv_nmos w=4u l=1u ng=1
xrv vg vss vss rppd w=0.5u l=85u
xv3 pv pv vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1
xv4 vd pv vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1

* Start both loops
* sx stays high until both nb and vg are up. The weak pull-up draws about 0.8 uA
* while awake and is off in power-down. The pv kick ends on vg, because a kick to
* vss held pv at the level of vg after a supply ramp at slow_cold and stalled the
* loop.
xsu1 sx nb sxm vss sg13_lv_nmos w=2u l=0.5u ng=1
xsu5 sxm vg vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xsu2 sx pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ long for a weak pull-up
xsu3 pg sx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ kicks pg down from vdd
xsu6 pv sx vg vss sg13_lv_nmos w=2u l=0.13u ng=1 $ kicks pv down into vg, so the kick current itself lifts vg
xsu4 sx pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Sum the two into the NMOS line
* The constant-gm current falls to 0.63 of its typical value at slow_cold and the
* VGS over R current rises by 15 %, so the sum spreads only from 0.83 (slow_cold)
* to 1.19 (fast_hot). The cascode gate is on vbnc, because with vbn there the
* mirror fell into triode at slow_cold.
xpna pn1 pg vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 $ 18 uA of constant-gm current
xpnb pn1 pv vdd vdd sg13_lv_pmos w=12u l=0.3u ng=1 $ 17 uA of VGS over R current
xpnk vbn vbnc pn1 vdd sg13_lv_pmos w=15u l=0.3u ng=3 $ holds the mirror VSD near the diodes'
xdn vbn vbn vss vss sg13_lv_nmos w=12u l=0.3u ng=3 $ density of the OTA tail

* Drive the PMOS line
xvbn mvb vbn vss vss sg13_lv_nmos w=8u l=0.3u ng=2
xvbc vbp vd mvb vss sg13_lv_nmos w=10u l=0.3u ng=2 $ vd tracks vbn plus a VGS, so mvb sits near vbn
xvb vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 $ 22 uA, the density of the OTA fold sources

* Drive the CMFB line
* An eighth of one OTA side is copied here. The fold source current minus the
* current of an input device flows into a replica of the sink. The input device
* copy has its gate at half the supply, so its tail copy sits near the VDS of the
* OTA tail. With the tail copy on vcmfb instead, the slow_cold tail copy drew 24 %
* more than the OTA half tail.
xcfp rf vbp vdd vdd sg13_lv_pmos w=8.8u l=0.3u ng=2 $ an eighth of a fold source
xcfi rf cmref cft vss sg13_lv_nmos w=7.5u l=0.5u ng=2 $ an eighth of an input device
xcfn cft vbn vss vss sg13_lv_nmos w=4u l=0.3u ng=1 $ an eighth of half the tail
xcfk vcmfb vbn rf vdd sg13_lv_pmos w=8.8u l=0.3u ng=2 $ gate on vbn keeps rf near the fold node level at slow_cold
xcfd vcmfb vcmfb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ an eighth of a sink

* Stand in for VCM
xrcm1 vdd cmref vss rppd w=0.5u l=200u $ about 100 kohm each, 6 uA
xrcm2 cmref cmrs vss rppd w=0.5u l=200u
xcms cmrs pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ opens the divider in power-down

* Set the sink drain level
* xnca runs in triode under the wide xncb on the same gate, and its VDS grows with
* the inversion level as a VDSAT does, so vbnc keeps every OTA sink just in
* saturation at every corner. The feed comes from the core gates, because a feed
* cascoded on vbnc held vbnc high after a supply ramp and stalled the vbn line.
xpnc ncg pg vdd vdd sg13_lv_pmos w=2.5u l=0.3u ng=1 $ constant-gm part of the feed
xpnv ncg pv vdd vdd sg13_lv_pmos w=3.5u l=0.3u ng=1 $ VGS over R part, the same mix as vbn
xnca vbnc ncg vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ L of the sinks
xncb ncg ncg vbnc vss sg13_lv_nmos w=96u l=0.5u ng=32 $ 38 times xnca puts vbnc about 25 mV above the sink VDSAT

* Set the fold node level
* The same self-cascode in PMOS puts vbpc one fold source VDSAT below vdd, and the
* PMOS boosters hold the fold nodes there. A fixed IR drop here left the PMOS
* cascode in triode at ff, 1.14 V and 85 C with 0.4 V of differential output.
xnpc npc1 vbn vss vss sg13_lv_nmos w=4u l=0.3u ng=1 $ 11 uA from the summed line
xnpck pcg vbp npc1 vss sg13_lv_nmos w=5u l=0.3u ng=1 $ cascode holds the mirror VDS near the diode's
xpca vbpc pcg vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ L of the fold sources
xpcb pcg pcg vbpc vdd sg13_lv_pmos w=340u l=2u ng=68 $ long, so the fold margin stays within 7 mV to 23 mV from -40 C to 85 C

* Drive the sub-ADC tails
* The preamplifier loads are rppd, so a current from the VGS over R line keeps
* their drop level across the corners, as the resistor of the sub-ADC's own
* tail bias did.
xsap vbsa pv vdd vdd sg13_lv_pmos w=3.5u l=0.3u ng=1 $ 5 uA, 0.7 of xv3
xsan vbsa vbsa vss vss sg13_lv_nmos w=4u l=2u ng=1 $ half of each preamplifier tail

* Invert pd
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Hold every line at its off rail in power-down
xzn1 nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn5 vg pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn6 vd pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn2 vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xzn3 vcmfb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn4 vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn7 vbsa pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xzp1 pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xzp2 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xzp4 pv pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xzp3 vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends bias
