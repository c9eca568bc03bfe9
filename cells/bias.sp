* Constant-gm bias
.subckt bias vdd vss pd vbn vbnc vbp vbpc vcmfb

* Set the reference current
* The PMOS diode is the vbp line itself, at the density of the OTA fold sources.
xq1 nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 20 uA
xq2 vbp nb nr vss sg13_lv_nmos w=40u l=1u ng=8 $ K = 4
xr0 nr nrs vss rppd w=2u l=28u $ sets 20 uA at typical
xq0 nrs pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ opens the core in power-down, where xq2 leaked 0.6 uA at fast_hot
xq3 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
xq4 nb vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2

* Start the core
* The weak pull-up draws about 0.8 uA while awake and is off in power-down.
xsu1 sx nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ holds sx low once nb is up, also at slow_cold
xsu2 sx pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ long for a weak pull-up
xsu3 vbp sx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ kicks vbp down from vdd
xsu4 sx pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Drive the NMOS line
xpn pn1 vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3 $ 30 uA
xpnk vbn vbn pn1 vdd sg13_lv_pmos w=15u l=0.3u ng=3 $ cascode holds the mirror VSD near the diode's
xdn vbn vbn vss vss sg13_lv_nmos w=12u l=0.3u ng=3 $ density of the OTA tail

* Drive the CMFB line
* An eighth of one OTA side is copied here. The fold source current minus half
* the tail current flows into a replica of the sink.
xcfp cf1 vbp vdd vdd sg13_lv_pmos w=8.8u l=0.3u ng=2 $ an eighth of a fold source
xcfk vcmfb vbn cf1 vdd sg13_lv_pmos w=8.8u l=0.3u ng=2
xcfn vcmfb vbn vss vss sg13_lv_nmos w=4u l=0.3u ng=1 $ an eighth of half the tail
xcfd vcmfb vcmfb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ an eighth of a sink

* Set the sink drain level
xpnc pnc1 vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 $ 10 uA
xpnck vbnc vbn pnc1 vdd sg13_lv_pmos w=5u l=0.3u ng=1
xrnc vbnc vss vss rppd w=0.5u l=42u $ 0.23 V at typical, tracks the sink VDSAT with the current

* Set the fold node level
xnpc npc1 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 $ 10 uA
xnpck vbpc vbp npc1 vss sg13_lv_nmos w=5u l=0.3u ng=1 $ cascode holds the mirror VDS near the diode's
xrpc vdd vbpc vss rppd w=0.5u l=39u $ 0.24 V below vdd at typical

* Invert pd
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Hold every line at its off rail in power-down
xzn1 nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn2 vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xzn3 vcmfb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzn4 vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xzp2 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xzp3 vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Delay pd for the wake pulse
xdl1p da pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl1n da pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrd da db vss rppd w=0.5u l=50u $ about 26 kohm
xcd db vss cap_cmim w=18u l=18u $ about 0.5 pF, so the pulse lasts about 8 ns
xdl2p dc db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl2n dc db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Gate the pulse
* dc is pd delayed, so boost is high from the fall of pd until dc falls.
xbg1 boostb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbg2 boostb dc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbg3 boostb pdb bgm vss sg13_lv_nmos w=1u l=0.13u ng=1
xbg4 bgm dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbg5 boost boostb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbg6 boost boostb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Boost the NMOS line
* Twice the current into twice the diode keeps vbn where it settles.
xbn1 bn1 vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6 $ 60 uA
xbn2 vbn boostb bn1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xbn3 vbn vbn bn3 vss sg13_lv_nmos w=24u l=0.3u ng=6
xbn4 bn3 boost vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* Boost the PMOS line
xbp1 bp1 vbn vss vss sg13_lv_nmos w=24u l=0.3u ng=6 $ 60 uA
xbp2 vbp boost bp1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xbp3 vbp vbp bp3 vdd sg13_lv_pmos w=30u l=0.3u ng=6
xbp4 bp3 boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

.ends bias
