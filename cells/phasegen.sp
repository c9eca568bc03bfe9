* Leabit phase generator
.subckt phasegen vdd vss clk pd trk s a h cmp_en
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b strobe

* Gates
.subckt pg_inv a y vdd vss wn=0.5u wp=1u nn=1 np=1 lp=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={nn} $ set by the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ng={np} $ set by the instance
.ends pg_inv

.subckt pg_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked, drives two drivers
xnb mid b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked, drives two drivers
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ timed rising edge
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ timed rising edge
.ends pg_nand2

.subckt pg_nor2 a b y vdd vss wn=0.3u wp=1.2u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ set by the instance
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

* RC delay of the rising edge
* The delay comes from rppd and cap_cmim rather than gate delays, because
* their product moves by about 25 % from fast_hot to slow_cold, against more
* than 2x for a gate chain.
* A PMOS recharges the capacitor at once when the input falls, so the strobe
* width does not depend on how long the clock was high.
.subckt pg_delay a y vdd vss rl=12u cw=6u
xdrv a n1 vdd vss pg_inv wn=1u wp=0.5u lp=0.2u $ only the falling edge is timed, long PMOS leaks less
xr n1 n2 vss rppd w=0.5u l={rl} $ length sets the delay
xc n2 vss cap_cmim w={cw} l={cw} $ square plate, side sets the delay
xsense n2 y vdd vss pg_inv wn=1u wp=2u $ wide for current near its threshold
xrst n2 a vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 $ recovers in one edge, long for leakage
.ends pg_delay

* Idle flag, high one RC delay after the phase line falls
* The resistor hangs straight on the phase line to keep gates out of the gap.
.subckt pg_idle p idle vdd vss rl=36u cw=8u
xr p n vss rppd w=0.5u l={rl} $ length sets the gap
xc n vss cap_cmim w={cw} l={cw} $ square plate, side sets the gap
xsense n s1 vdd vss pg_inv wn=2u wp=4u nn=1 np=2 $ wide for current near its threshold
xs2 s1 s2 vdd vss pg_inv wn=0.7u wp=1.4u $ fan-out of two
xs3 s2 idle vdd vss pg_inv wn=2u wp=4u nn=1 np=2 $ drives three NAND inputs
.ends pg_idle

* Request gate
* Unused idle inputs are tied to vdd, so every phase sees the same stack.
.subckt pg_grant rq x1 x2 x3 x4 gob vdd vss
xn1 gob x1 m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn2 m1 x2 m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn3 m2 x3 m3 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn4 m3 x4 m4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xn5 m4 rq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ five in series
xp1 gob x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp2 gob x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp3 gob x3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp4 gob x4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
xp5 gob rq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ release edge is not timed
.ends pg_grant

* Main phase driver with its complement
.subckt pg_main mh p pb vdd vss
xi1 mh m1 vdd vss pg_inv wn=2u wp=4u nn=1 np=2 $ fan-out of three
xi2 m1 p vdd vss pg_inv wn=8u wp=22u nn=4 np=11 lp=0.2u $ 0.6 pF in 0.15 ns, long PMOS leaks less
xc1 mh c1 vdd vss pg_inv wn=0.7u wp=1.4u $ light load on mh
xc2 c1 c2 vdd vss pg_inv wn=2.5u wp=7u nn=1 np=3 lp=0.2u $ fan-out of three, long PMOS leaks less
xc3 c2 pb vdd vss pg_inv wn=8u wp=16u nn=4 np=8 $ 0.6 pF in 0.15 ns
.ends pg_main

* Early phase driver with its complement
.subckt pg_early eh pe peb vdd vss
xi1 eh m1 vdd vss pg_inv wn=1u wp=2u $ fan-out of three
xi2 m1 pe vdd vss pg_inv wn=4u wp=11u nn=2 np=5 lp=0.2u $ 0.3 pF in 0.15 ns, long PMOS leaks less
xc1 eh c1 vdd vss pg_inv wn=0.4u wp=0.8u $ light load on eh
xc2 c1 c2 vdd vss pg_inv wn=1.2u wp=3.4u np=2 lp=0.2u $ fan-out of three, long PMOS leaks less
xc3 c2 peb vdd vss pg_inv wn=4u wp=8u nn=2 np=4 $ 0.3 pF in 0.15 ns
.ends pg_early

* Phase slice
* The main phase rises with the early one and falls one short delay later.
.subckt pg_slice rq x1 x2 x3 x4 mh eh vdd vss
xg rq x1 x2 x3 x4 gob vdd vss pg_grant
xd gob dgob vdd vss pg_delay rl=12u cw=6u $ sets the early lead
xm gob dgob mh vdd vss pg_nand2 $ main, held by the delayed grant
xe gob vdd eh vdd vss pg_nand2 $ early, same gate as the main side
.ends pg_slice

* Clock gate and power-down
xclk pd clk clkg vdd vss pg_nor2 wn=0.3u wp=1.2u $ pd on the vdd side PMOS

* Requests gated by pd
xtrkb trk trkb vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xab a ab vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xhb h hb vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xsb s sb vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xrq_trk trkb pd rq_trk vdd vss pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_a ab pd rq_a vdd vss pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_h hb pd rq_h vdd vss pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_s sb pd rq_s vdd vss pg_nor2 wn=0.5u wp=2u $ one stack input
xrq_pr2 s pd rq_pr2 vdd vss pg_nor2 wn=0.5u wp=2u $ one stack input

* Track
xslice_trk rq_trk idle_h idle_a idle_s vdd mh_trk eh_trk vdd vss pg_slice
xmain_trk mh_trk ptrk ptrkb vdd vss pg_main
xearly_trk eh_trk ptrke ptrkeb vdd vss pg_early
xidle_trk ptrk idle_trk vdd vss pg_idle

* Phase A
xslice_a rq_a idle_trk idle_s idle_h vdd mh_a eh_a vdd vss pg_slice
xmain_a mh_a pa pab vdd vss pg_main
xearly_a eh_a pae paeb vdd vss pg_early
xidle_a pa idle_a vdd vss pg_idle

* Phase H
xslice_h rq_h idle_a idle_trk idle_s vdd mh_h eh_h vdd vss pg_slice
xmain_h mh_h ph phb vdd vss pg_main
xearly_h eh_h phe pheb vdd vss pg_early
xidle_h ph idle_h vdd vss pg_idle

* Phase S
xslice_s rq_s idle_h idle_pr2 idle_trk idle_a mh_s eh_s vdd vss pg_slice
xmain_s mh_s ps psb vdd vss pg_main
xearly_s eh_s pse pseb vdd vss pg_early
xidle_s ps idle_s vdd vss pg_idle

* OTA2 reset, high while phase S is not requested, with its own gaps
xslice_pr2 rq_pr2 idle_s vdd vdd vdd mh_pr2 eh_pr2 vdd vss pg_slice
xmain_pr2 mh_pr2 pr2 pr2b vdd vss pg_main
xidle_pr2 pr2 idle_pr2 vdd vss pg_idle

* Strobe from the falling clock edge
xclkgb clkg clkgb vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xcmpb cmp_en cmpb vdd vss pg_inv wn=0.3u wp=0.6u $ one gate load
xdclk clkg dclk vdd vss pg_delay rl=46u cw=13.5u $ sets the strobe width
xstb clkgb dclk cmpb stb0 vdd vss pg_nor3
xstb1 stb0 stb1 vdd vss pg_inv wn=0.5u wp=1u $ fan-out of three
xstb2 stb1 strobe vdd vss pg_inv wn=2u wp=5u np=2 lp=0.2u $ two comparators and wire, long PMOS leaks less

.ends phasegen
