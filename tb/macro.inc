* Leabit macro bench conditions
* A bench that includes this file defines tclk and tstart, the clock gate
* clk_gate (1 where the clock runs), the input sources inp_src and inn_src,
* and the power-down request pd.

.include cells/residue.sp
.include cells/leabit.sp
.include tb/ctrl.inc

* Supplies ramped from zero
* The run starts from all nodes at 0 V (uic) and powers up in 20 ns, because
* the whole macro has no reliable DC operating point: gmin and source stepping
* failed at slow_cold, and at typical once the phase generator gated its rails.
vdd vdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* References through 50 ohm
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.4
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.6
rcm cm_src vcm 50

* Clock through 50 ohm, 200 ps edges
vclk clk_run 0 pulse(0 {dvdd} {tstart} 200p 200p {tclk/2 - 200p} {tclk})
bclk clk_src 0 v = v(clk_run) * v(clk_gate)
rclk clk_src clk 50

* Input through 100 ohm per side
rinp inp_src vinp 100
rinn inn_src vinn 100

* Reset
vrst rst_n 0 pwl(0 0 20n 0 20.2n {dvdd})

* Macro and controller
xmacro vdd 0 vinp vinn vrefp vrefn vcm clk pd_a trk s a h cmp_en dacp dacn init initb dh dl leabit
xctrl dvdd 0 clk rst_n pd dh dl pd_a trk s a h cmp_en dacp dacn init initb valid ctrl
