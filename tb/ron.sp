* Feedback switch resistance

* Feed the supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Close only the phase A switches
* The C1p bottom switch to o1p is the one under test. Its neighbour on pa, the
* C3p bottom switch, ends on an open plate and carries no current.
vpa pa 0 {vdd}
vpab pab 0 0
vpae pae 0 0
vpaeb paeb 0 {vdd}
vptrk ptrk 0 0
vptrkb ptrkb 0 {vdd}
vptrke ptrke 0 0
vptrkeb ptrkeb 0 {vdd}
vph ph 0 0
vphb phb 0 {vdd}
vphe phe 0 0
vpheb pheb 0 {vdd}
vps ps 0 0
vpsb psb 0 {vdd}
vpse pse 0 0
vpseb pseb 0 {vdd}
vpr2 pr2 0 0
vpr2b pr2b 0 {vdd}
vdac dac_l 0 0
xbuf_dacp dacp dac_l dvdd 0 sg13g2_buf_4
xbuf_dacn dacn dac_l dvdd 0 sg13g2_buf_4

* Hold the other analog pins
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6
vinp vinp 0 0.6
vinn vinn 0 0.6
vo1n o1n 0 0.6
vo2p o2p 0 0.6
vo2n o2n 0 0.6

* Force 1 mV across the switch at a swept level
vlevel o1p 0 0.6
vprobe c1pb o1p 1m

xsw vdd 0 vinp vinn o1p o1n x1p x1n o2p o2n x2p x2n vrefp vrefn vcm
+ c1pb c2pb c3pt c3pb c4pt c4pb c1nb c2nb c3nt c3nb c4nt c4nb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b dacp dacn
+ capswitch

.control
set num_threads=1
echo "ron: sweeping 0.3 V to 0.9 V"
dc vlevel 0.3 0.9 0.02
let ron = 1m/abs(i(vprobe))/1k
* Time constant with 1 pF over the 0.4 V to 0.8 V swing
let tau = vecmax(ron[5,25])
let ron_0v3 = ron[0]
let ron_0v4 = ron[5]
let ron_0v5 = ron[10]
let ron_0v6 = ron[15]
let ron_0v7 = ron[20]
let ron_0v8 = ron[25]
let ron_0v9 = ron[30]
echo "ron_0v3_kohm = $&ron_0v3"
echo "ron_0v4_kohm = $&ron_0v4"
echo "ron_0v5_kohm = $&ron_0v5"
echo "ron_0v6_kohm = $&ron_0v6"
echo "ron_0v7_kohm = $&ron_0v7"
echo "ron_0v8_kohm = $&ron_0v8"
echo "ron_0v9_kohm = $&ron_0v9"
echo "tau_1pf_ns = $&tau"
.endc
.end
