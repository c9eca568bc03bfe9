* Leabit phase generator
.subckt phasegen vdd vss clk pd trk s a h cmp_en
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b strobe

* Define the gates
* Each inverter has its own PMOS source sp and NMOS source sn. A gate whose
* output is low in power-down takes its PMOS from the gated rail vddg, and a gate
* whose output is high takes its NMOS from vssg. Every edge that opens a switch
* runs on the plain rails, so the gating can only delay edges that close one.
.subckt pg_inv a y vdd vss sp sn wn=0.5u wp=1u nn=1 np=1 lp=0.13u
xn y a sn vss sg13_lv_nmos w={wn} l=0.13u ng={nn} $ set by the instance
xp y a sp vdd sg13_lv_pmos w={wp} l={lp} ng={np} $ set by the instance
.ends pg_inv

.subckt pg_nand2 a b y vdd vss sp
xna y a mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked, drives two drivers
xnb mid b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked, drives two drivers
xpa y a sp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ timed rising edge
xpb y b sp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ timed rising edge
.ends pg_nand2

.subckt pg_nor2 a b y vdd vss sp wn=0.3u wp=1.2u
xpa m a sp vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ set by the instance
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ set by the instance
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ set by the instance
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ set by the instance
.ends pg_nor2

.subckt pg_nor3 a b c y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series, slow PMOS
xpb m2 b m1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series, slow PMOS
xpc y c m2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series, slow PMOS
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one pull-down is enough
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one pull-down is enough
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one pull-down is enough
.ends pg_nor3

* Delay the rising edge
* The delay comes from rppd and cap_cmim rather than gate delays, because
* their product moves by about 25 % from fast_hot to slow_cold, against more
* than 2x for a gate chain.
* A PMOS recharges the capacitor at once when the input falls, so the strobe
* width does not depend on how long the clock was high.
.subckt pg_delay a y vdd vss vh vl rl=12u cw=6u
xdrv a n1 vdd vss vh vss pg_inv wn=1u wp=0.5u lp=0.2u $ only the falling edge is timed, long PMOS leaks less
xr n1 n2 vss rppd w=0.5u l={rl} $ length sets the delay
xc n2 vss cap_cmim w={cw} l={cw} $ square plate, side sets the delay
xsense n2 y vdd vss vdd vl pg_inv wn=1u wp=2u $ wide for current near its threshold
xrst n2 a vh vdd sg13_lv_pmos w=1u l=0.2u ng=1 $ recovers in one edge, long for leakage
.ends pg_delay

* Raise the idle flag one RC delay after the phase line falls
* The resistor hangs straight on the phase line to keep gates out of the gap.
.subckt pg_idle p idle vdd vss vh vl rl=34u cw=8u
xr p n vss rppd w=0.5u l={rl} $ length sets the gap
xc n vss cap_cmim w={cw} l={cw} $ square plate, side sets the gap
xsense n s1 vdd vss vdd vl pg_inv wn=2u wp=4u nn=1 np=2 $ wide for current near its threshold
xs2 s1 s2 vdd vss vh vss pg_inv wn=0.7u wp=1.4u $ fan-out of two
xs3 s2 idle vdd vss vdd vl pg_inv wn=2u wp=4u nn=1 np=2 $ drives three NAND inputs
.ends pg_idle

* Grant a request
* Unused idle inputs are tied to vdd, so every phase sees the same stack.
.subckt pg_grant rq x1 x2 x3 x4 gob vdd vss vl
xn1 gob x1 m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn2 m1 x2 m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn3 m2 x3 m3 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn4 m3 x4 m4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn5 m4 rq vl vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xp1 gob x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp2 gob x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp3 gob x3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp4 gob x4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp5 gob rq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
.ends pg_grant

* Drive a main phase and its complement
* The driver scales with k, and k = 1 drives 0.32 pF in 0.15 ns.
.subckt pg_main mh p pb vdd vss vh vl k=1
xi1 mh m1 vdd vss vdd vl pg_inv wn={1u*k} wp={2u*k} $ fan-out of four
xi2 m1 p vdd vss vh vss pg_inv wn={4u*k} wp={11u*k} nn=2 np=4 lp=0.2u $ edge of 0.15 ns, long PMOS leaks less
xc1 mh c1 vdd vss vdd vl pg_inv wn=0.4u wp=0.8u $ light load on mh
xc2 c1 c2 vdd vss vh vss pg_inv wn={1.2u*k} wp={3.4u*k} np=2 lp=0.2u $ fan-out of four, long PMOS leaks less
xc3 c2 pb vdd vss vdd vl pg_inv wn={4u*k} wp={8u*k} nn=2 np=2 $ edge of 0.15 ns
.ends pg_main

* Drive an early phase and its complement
* The edges that open the switches are ramps of about 0.4 ns at typical, set by
* long output devices that carry a nearly constant current. The switch then
* turns off slowly, and most of its channel charge leaves through the
* low-impedance side instead of landing on the sampled plate.
.subckt pg_early eh pe peb vdd vss vh vl wpu=3u wsn=0.9u wsp=3.6u wnd=1u
xi1 eh m1 vdd vss vdd vl pg_inv wn=0.5u wp=1u $ fan-out of three
xpu pe m1 vh vdd sg13_lv_pmos w={wpu} l=0.2u ng=1 $ closing edge, long PMOS leaks less
xsn pe m1 vss vss sg13_lv_nmos w={wsn} l=0.3u ng=1 $ ramp current, spreads less over corners than at 0.13 um
xc1 eh c1 vdd vss vdd vl pg_inv wn=0.3u wp=0.6u $ light load on eh
xc2 c1 c2 vdd vss vh vss pg_inv wn=0.5u wp=1.2u $ fan-out of three
xsp peb c2 vdd vdd sg13_lv_pmos w={wsp} l=0.3u ng=1 $ ramp current, spreads less over corners than at 0.13 um
xnd peb c2 vl vss sg13_lv_nmos w={wnd} l=0.13u ng=1 $ closing edge
.ends pg_early

* Build one phase slice
* The main phase rises with the early one and falls one short delay later.
.subckt pg_slice rq x1 x2 x3 x4 mh eh vdd vss vh vl
xg rq x1 x2 x3 x4 gob vdd vss vl pg_grant
xd gob dgob vdd vss vh vl pg_delay rl=17u cw=6u $ sets the early lead, includes half the ramp
xm gob dgob mh vdd vss vh pg_nand2 $ main, held by the delayed grant
xe gob vdd eh vdd vss vh pg_nand2 $ early, same gate as the main side
.ends pg_slice

* Buffer power-down
xpdb pd pdb vdd vss vdd vss pg_inv wn=0.5u wp=1u lp=0.2u $ footer and clamp gates only
xpdh pdb pdh vdd vss vdd vss pg_inv wn=0.5u wp=1u $ header and clamp gates only

* Gate the driver rails
* In power-down each gated rail is clamped to the opposite supply, so the gated
* devices have no voltage across them and the rails take a defined level at
* once. Only the header and the footer pair leak.
xhead vddg pdh vdd vdd sg13_lv_pmos w=64u l=0.3u ng=16 $ about three times the ps driver, long for leakage
xfoot1 vssg pdb fmid vss sg13_lv_nmos w=16u l=0.13u ng=4 $ stacked pair leaks less than one device
xfoot2 fmid pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ stacked pair leaks less than one device
xclamph vddg pdh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds vddg at vss in power-down
xclampl vssg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds vssg at vdd in power-down

* Gate the clock
xclk pd clk clkg vdd vss vddg pg_nor2 wn=0.3u wp=1.2u $ pd on the vdd side PMOS

* Gate the requests with pd
xtrkb trk trkb vdd vss vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xab a ab vdd vss vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xhb h hb vdd vss vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xsb s sb vdd vss vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xrq_trk trkb pd rq_trk vdd vss vddg pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_a ab pd rq_a vdd vss vddg pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_h hb pd rq_h vdd vss vddg pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_s sb pd rq_s vdd vss vddg pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_pr2 s pd rq_pr2 vdd vss vddg pg_nor2 wn=0.5u wp=2u $ one stack input

* Generate track
xslice_trk rq_trk idle_h idle_a idle_s vdd mh_trk eh_trk vdd vss vddg vssg pg_slice
xmain_trk mh_trk ptrk ptrkb vdd vss vddg vssg pg_main k=0.5 $ 0.1 pF with the sub-ADC mux
xearly_trk eh_trk ptrke ptrkeb vdd vss vddg vssg pg_early wpu=3u wsn=0.9u wsp=3.6u wnd=1u $ 80 fF
xidle_trk ptrk idle_trk vdd vss vddg vssg pg_idle

* Generate phase A
xslice_a rq_a idle_trk idle_s idle_h vdd mh_a eh_a vdd vss vddg vssg pg_slice
xmain_a mh_a pa pab vdd vss vddg vssg pg_main k=0.5 $ 0.14 pF
xearly_a eh_a pae paeb vdd vss vddg vssg pg_early wpu=1.6u wsn=0.55u wsp=2u wnd=0.6u $ 45 fF
xidle_a pa idle_a vdd vss vddg vssg pg_idle

* Generate phase H
xslice_h rq_h idle_a idle_trk idle_s vdd mh_h eh_h vdd vss vddg vssg pg_slice
xmain_h mh_h ph phb vdd vss vddg vssg pg_main k=0.6 $ 0.18 pF with the sub-ADC mux
xearly_h eh_h phe pheb vdd vss vddg vssg pg_early wpu=1.6u wsn=0.55u wsp=2u wnd=0.6u $ 45 fF
xidle_h ph idle_h vdd vss vddg vssg pg_idle

* Generate phase S
xslice_s rq_s idle_h idle_pr2 idle_trk idle_a mh_s eh_s vdd vss vddg vssg pg_slice
xmain_s mh_s ps psb vdd vss vddg vssg pg_main k=1.4 $ 0.32 pF, faster rise through the header shortens the longest gap
xearly_s eh_s pse pseb vdd vss vddg vssg pg_early wpu=3u wsn=0.9u wsp=3.6u wnd=1u $ 80 fF
xidle_s ps idle_s vdd vss vddg vssg pg_idle

* Generate the OTA2 reset, high while phase S is not requested, with its own gaps
xslice_pr2 rq_pr2 idle_s vdd vdd vdd mh_pr2 eh_pr2 vdd vss vddg vssg pg_slice
xmain_pr2 mh_pr2 pr2 pr2b vdd vss vddg vssg pg_main k=0.5 $ 80 fF
xidle_pr2 pr2 idle_pr2 vdd vss vddg vssg pg_idle

* Generate the strobe from the falling clock edge
* The delay that ends the strobe stays on the plain rails, so the width does not
* move with the gated rails.
xclkgb clkg clkgb vdd vss vdd vssg pg_inv wn=0.3u wp=0.6u $ one gate load
xcmpb cmp_en cmpb vdd vss vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xdclk clkg dclk vdd vss vdd vss pg_delay rl=46u cw=13.5u $ sets the strobe width
xstb clkgb dclk cmpb stb0 vdd vss pg_nor3
xstb1 stb0 stb1 vdd vss vdd vssg pg_inv wn=0.5u wp=1u $ fan-out of three
xstb2 stb1 strobe vdd vss vddg vss pg_inv wn=2u wp=5u np=2 lp=0.2u $ two comparators and wire, long PMOS leaks less

.ends phasegen
