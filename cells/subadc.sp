* Leabit sub-ADC
.subckt subadc vdd vss vinp vinn o1p o1n ptrk ptrkb ph phb vrefp vrefn vcm strobe pd vb dh dl
* vcm is not connected inside, because the ladder sets its own common mode.

* Gates
.subckt sa_inv a y vdd vss wn=0.5u wp=1u lp=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ set by the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ng=1 $ set by the instance
.ends sa_inv

.subckt sa_nand2 a b y vdd vss wn=1u wp=1u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ set by the instance
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ set by the instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ set by the instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ set by the instance
.ends sa_nand2

.subckt sa_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one pull-down is enough
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one pull-down is enough
.ends sa_nor2

* Transmission gate
.subckt sa_tg a y on onb vdd vss
xn a on y vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 8 kohm at slow_cold, 0.6 ns into two 4/1 um gates
xp a onb y vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ pairs the NMOS near mid-rail
.ends sa_tg

* Preamplifier, four inputs
* yp - yn follows (ip - in) - (rp - rn) with a gain near 2 at the threshold.
* Each pair has its own current-source tail, so the input pair and the
* ladder pair keep equal currents when their common modes differ. The stage
* keeps the latch kick off the input and the ladder taps.
.subckt sa_pre ip in rp rn yp yn vb pdb vdd vss
xload_n vdd yn vss rppd w=0.5u l=95u $ 50 kohm, 0.5 V drop at 10 uA
xload_p vdd yp vss rppd w=0.5u l=95u $ 50 kohm, 0.5 V drop at 10 uA
* The four inputs are drawn as two 2 um fingers each in a common centroid.
xsig_p yn ip cs vss sg13_lv_nmos w=4u l=1u ng=2 $ near linear at 100 mV, large for offset
xsig_n yp in cs vss sg13_lv_nmos w=4u l=1u ng=2 $ near linear at 100 mV, large for offset
xref_n yn rn cr vss sg13_lv_nmos w=4u l=1u ng=2 $ matches the signal pair
xref_p yp rp cr vss sg13_lv_nmos w=4u l=1u ng=2 $ matches the signal pair
xtail_s cs vb ts vss sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA, saturated down to 0.54 V of input common mode at slow_cold
xtail_r cr vb ts vss sg13_lv_nmos w=8u l=2u ng=2 $ matches the signal tail
xoff ts pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 5 mV drop, leaks far less than the long tails at fast_hot
.ends sa_pre

* StrongARM latch with SR hold
* The output goes high when ip is above in. Inverters sit between the latch
* nodes and the SR latch, because a gate load that depends on the held state
* gave about 5 mV of hysteresis.
.subckt sa_latch ip in clk y vdd vss
xtail ns clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast discharge for the decision time
* The pairs are drawn as two fingers each, interdigitated.
xin_p da ip ns vss sg13_lv_nmos w=2u l=0.2u ng=2 $ offset divided by the preamplifier gain
xin_n db in ns vss sg13_lv_nmos w=2u l=0.2u ng=2 $ offset divided by the preamplifier gain
xlat_na la lb da vss sg13_lv_nmos w=1u l=0.13u ng=2 $ regeneration speed
xlat_nb lb la db vss sg13_lv_nmos w=1u l=0.13u ng=2 $ regeneration speed
xlat_pa la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 $ restores the high side
xlat_pb lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 $ restores the high side
xrst_la la clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge within the strobe gap
xrst_lb lb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge within the strobe gap
xrst_da da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the memory of the last decision
xrst_db db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the memory of the last decision
xset la set vdd vss sa_inv wn=0.5u wp=1u $ isolates la from the latch state
xreset lb reset vdd vss sa_inv wn=0.5u wp=1u $ isolates lb from the latch state
xsr_q reset qb q vdd vss sa_nor2
xsr_qb set q qb vdd vss sa_nor2
xout qb y vdd vss sa_inv wn=1u wp=2u $ one buf_1 input and wire
xdummy q qd vdd vss sa_inv wn=1u wp=2u $ balances the latch
.ends sa_latch

* Power-down
xpdb pd pdb vdd vss sa_inv wn=0.5u wp=1u $ four gate loads

* Strobe buffer, gated by pd
xclkb strobe pdb clkb vdd vss sa_nand2 wn=1u wp=1u $ small load on the strobe line
xclk clkb clk vdd vss sa_inv wn=2u wp=4u $ two tails and eight precharge gates

* Input mux, break-before-make on the main phases
xmux_vp vinp sp ptrk ptrkb vdd vss sa_tg
xmux_vn vinn sn ptrk ptrkb vdd vss sa_tg
xmux_op o1p sp ph phb vdd vss sa_tg
xmux_on o1n sn ph phb vdd vss sa_tg

* Threshold ladder, 3 2 3 units between the references
xlad_top vrefp pd l0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 0.7 kohm, below 0.5 % of the ladder
xlad_1 l0 l1 vss rppd w=1u l=95u $ 25 kohm unit, 2 uA in all
xlad_2 l1 l2 vss rppd w=1u l=95u $ 25 kohm unit
xlad_3 l2 th vss rppd w=1u l=95u $ 25 kohm unit
xlad_4 th l4 vss rppd w=1u l=95u $ 25 kohm unit
xlad_5 l4 tl vss rppd w=1u l=95u $ 25 kohm unit
xlad_6 tl l6 vss rppd w=1u l=95u $ 25 kohm unit
xlad_7 l6 l7 vss rppd w=1u l=95u $ 25 kohm unit
xlad_8 l7 l8 vss rppd w=1u l=95u $ 25 kohm unit
xlad_bot l8 pdb vrefn vss sg13_lv_nmos w=3.2u l=0.13u ng=1 $ 0.7 kohm, matches the top switch

* Tap capacitors
xdec_th th vss cap_cmim w=16u l=16u $ 0.4 pF, 19 ns with the ladder
xdec_tl tl vss cap_cmim w=16u l=16u $ 0.4 pF, 19 ns with the ladder

* Comparators, dh above +Vr/4 and dl above -Vr/4
xpre_h sp sn th tl yhp yhn vb pdb vdd vss sa_pre
xpre_l sp sn tl th ylp yln vb pdb vdd vss sa_pre
xlatch_h yhp yhn clk dh vdd vss sa_latch
xlatch_l ylp yln clk dl vdd vss sa_latch

.ends subadc
