* Gain-boosted folded cascode OTA
.subckt ota vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd

* Steer the tail current
xmt tail vbn vss vss sg13_lv_nmos w=64u l=0.3u ng=16 $ 160 uA, VDSAT below the 0.17 V left at slow_cold
xm1 fp inp tail vss sg13_lv_nmos w=60u l=0.5u ng=12 $ gm/Id near 20 for the UGB, L of 0.5 um for gain
xm2 fn inn tail vss sg13_lv_nmos w=60u l=0.5u ng=12

* Source the fold nodes
xsp fp vbp vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14 $ 150 uA at 2 uA/um, the density of the bias diode
xsn fn vbp vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14

* Cascode the outputs
xcpp outp gpp fp vdd sg13_lv_pmos w=120u l=0.3u ng=24 $ weak inversion, VDSAT near 145 mV at 85 C for 0.8 V out at 1.14 V
xcpn outn gpn fn vdd sg13_lv_pmos w=120u l=0.3u ng=24
xcnp outp gnp sp vss sg13_lv_nmos w=100u l=0.5u ng=20 $ low VGS leaves VSD for the booster pair
xcnn outn gnn sn vss sg13_lv_nmos w=100u l=0.5u ng=20

* Sink under common-mode control
xkp sp cmc vss vss sg13_lv_nmos w=32u l=0.5u ng=8 $ small gate, so cmc keeps most of the sensed swing
xkn sn cmc vss vss sg13_lv_nmos w=32u l=0.5u ng=8

* Bias the booster mirror cascodes
xbcp vbc vbp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2 $ 4 uA
xbcn vbc vbc vss vss sg13_lv_nmos w=1u l=3u ng=2 $ long, one cascode VGS and a mirror VDSAT

* Boost the NMOS cascodes
* Each PMOS pair compares a sink drain with vbnc and drives the cascode gate.
* Only the output side of each booster mirror is cascoded. A cascode on the
* diode side left no room for the cascode VDSAT at fast_hot, so the two mirror
* sides sit at different VDS and each booster carries a small offset.
xbnt1 bnsp vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6 $ 68 uA, crossover near twice the loop crossover with xcgp
xbn1p gnp sp bnsp vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ VSG above the cascode VGS
xbn2p bndp vbnc bnsp vdd sg13_lv_pmos w=20u l=0.5u ng=4
xbnmdp bndp bndp vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ short, so its pole sits near 800 MHz
xbncop gnp vbc bnop vss sg13_lv_nmos w=10u l=0.5u ng=2 $ the cascode gives the booster gain, so the mirror can be short
xbnmop bnop bndp vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xbnt2 bnsn vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
xbn1n gnn sn bnsn vdd sg13_lv_pmos w=20u l=0.5u ng=4
xbn2n bndn vbnc bnsn vdd sg13_lv_pmos w=20u l=0.5u ng=4
xbnmdn bndn bndn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xbncon gnn vbc bnon vss sg13_lv_nmos w=10u l=0.5u ng=2
xbnmon bnon bndn vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* Shift the fold nodes and vbpc down
* The PMOS pair of the booster needs its inputs near 0.5 V, so followers with a
* large VGS sit in front of it, and vbpc takes the same shift. An NMOS pair cannot
* be used here because the cascode gate sits below its sources.
xfsp vdd fp fpl vss sg13_lv_nmos w=4u l=2u ng=4 $ VGS near 0.5 V at 23 uA, pole well above the booster UGB
xfkp fpl vbn vss vss sg13_lv_nmos w=8u l=0.3u ng=4 $ tail density
xfsn vdd fn fnl vss sg13_lv_nmos w=4u l=2u ng=4
xfkn fnl vbn vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xfsr vdd vbpc vbpcl vss sg13_lv_nmos w=2u l=2u ng=2 $ half the follower at half the current, fingers as wide as xfsp's
xfkr vbpcl vbn vss vss sg13_lv_nmos w=4.2u l=0.3u ng=2 $ 5 % over half of xfkp, see below

* Boost the PMOS cascodes
* The mirror offset of these boosters lifts the fold nodes by about 12 mV, so
* xfkr draws 5 % more than half of xfkp and shifts vbpcl down to match.
xbpt1 bpsp vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 $ 22 uA, crossover near 100 MHz below the follower poles
xbp1p gpp fpl bpsp vdd sg13_lv_pmos w=30u l=0.3u ng=6 $ weak inversion, a low VSG leaves the tail its VDSAT at slow_cold
xbp2p bpdp vbpcl bpsp vdd sg13_lv_pmos w=30u l=0.3u ng=6
xbpmdp bpdp bpdp vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ as the NMOS booster's mirror
xbpcop gpp vbc bpop vss sg13_lv_nmos w=10u l=0.5u ng=2
xbpmop bpop bpdp vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xbpt2 bpsn vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
xbp1n gpn fnl bpsn vdd sg13_lv_pmos w=30u l=0.3u ng=6
xbp2n bpdn vbpcl bpsn vdd sg13_lv_pmos w=30u l=0.3u ng=6
xbpmdn bpdn bpdn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xbpcon gpn vbc bpon vss sg13_lv_nmos w=10u l=0.5u ng=2
xbpmon bpon bpdn vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* Compensate the NMOS boosters
xcgp gnp vss cap_cmim w=9u l=9u $ about 125 fF against the 0.13 pF of cascode gate
xcgn gnn vss cap_cmim w=9u l=9u

* Sense the output common mode
xcmp outp cmc cap_cmim w=8u l=8u $ about 100 fF
xcmn outn cmc cap_cmim w=8u l=8u

* Store the refresh charge
xcsp rtp rbp cap_cmim w=4u l=4u $ about 25 fF, a quarter of the sense capacitor
xcsn rtn rbn cap_cmim w=4u l=4u

* Charge the refresh capacitors on cf1
xr1tpn rtp cf1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=2 $ minimum switches, little charge on 25 fF
xr1tpp rtp cf1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr1bpn rbp cf1 vcmfb vss sg13_lv_nmos w=1u l=0.13u ng=2
xr1bpp rbp cf1b vcmfb vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr1tnn rtn cf1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=2
xr1tnp rtn cf1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr1bnn rbn cf1 vcmfb vss sg13_lv_nmos w=1u l=0.13u ng=2
xr1bnp rbn cf1b vcmfb vdd sg13_lv_pmos w=1u l=0.13u ng=2

* Share them with the sense capacitors on cf2
xr2tpn rtp cf2 outp vss sg13_lv_nmos w=1u l=0.13u ng=2
xr2tpp rtp cf2b outp vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr2bpn rbp cf2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=2
xr2bpp rbp cf2b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr2tnn rtn cf2 outn vss sg13_lv_nmos w=1u l=0.13u ng=2
xr2tnp rtn cf2b outn vdd sg13_lv_pmos w=1u l=0.13u ng=2
xr2bnn rbn cf2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=2
xr2bnp rbn cf2b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=2

* Preset the refresh capacitors
* OTA2 shares its refresh capacitors on phase A before any phase S has charged them,
* so init charges them as cf1 would.
xi1tpn rtp init vcm vss sg13_lv_nmos w=1u l=0.13u ng=2
xi1tpp rtp initb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xi1bpn rbp init vcmfb vss sg13_lv_nmos w=1u l=0.13u ng=2
xi1bpp rbp initb vcmfb vdd sg13_lv_pmos w=1u l=0.13u ng=2
xi1tnn rtn init vcm vss sg13_lv_nmos w=1u l=0.13u ng=2
xi1tnp rtn initb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xi1bnn rbn init vcmfb vss sg13_lv_nmos w=1u l=0.13u ng=2
xi1bnp rbn initb vcmfb vdd sg13_lv_pmos w=1u l=0.13u ng=2

* Preset the sense capacitors
* With cmc held on vcmfb the OTA in reset drives its own output common mode, and
* the output switches must sink the difference. 2 um switches let the outputs sit
* at 0.73 V at slow_cold.
xipn outp init vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 3.5 kohm at slow_cold
xipp outp initb vcm vdd sg13_lv_pmos w=10u l=0.13u ng=2
xinn outn init vcm vss sg13_lv_nmos w=10u l=0.13u ng=2
xinp outn initb vcm vdd sg13_lv_pmos w=10u l=0.13u ng=2
xicn cmc init vcmfb vss sg13_lv_nmos w=2u l=0.13u ng=2
xicp cmc initb vcmfb vdd sg13_lv_pmos w=2u l=0.13u ng=2

* Clamp the floating gates in power-down
* The PMOS cascode gates are left free. A clamp to vdd there fed the booster pair
* and drew 1.9 uA at fast_hot.
xzcm cmc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ holds only gate leakage
xzgnp gnp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xzgnn gnn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=2

.ends ota
