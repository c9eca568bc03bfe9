* Leabit sleep current

.include cells/residue.sp
.include cells/leabit.sp
.include tb/ctrl.inc

.param tclk=33.333n
.param tstart=5n
.param tsleep={tstart + 8*tclk + 18n}
.param tresume=1000n
.param tstop=1500n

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
* The clock stops 2 ns after pd rises, before the synchroniser sees an edge,
* and runs again at tresume with pd still high.
vclk clk_run 0 pulse(0 {dvdd} {tstart} 200p 200p {tclk/2 - 200p} {tclk})
vgate clk_gate 0 pwl(0 1 {tsleep + 2n} 1 {tsleep + 2.2n} 0 {tresume} 0 {tresume + 200p} 1)
bclk clk_src 0 v = v(clk_run) * v(clk_gate)
rclk clk_src clk 50

* Reset, a short wake, then power-down
vrst rst_n 0 pwl(0 0 20n 0 20.2n {dvdd})
vpd pd 0 pwl(0 0 {tsleep} 0 {tsleep + 200p} {dvdd})

* Differential input at mid-scale through 100 ohm per side
vinp_src inp_src 0 0.6
vinn_src inn_src 0 0.6
rinp inp_src vinp 100
rinn inn_src vinn 100

* Macro and controller
xmacro vdd 0 vinp vinn vrefp vrefn vcm clk pd_a trk s a h cmp_en dacp dacn init initb dh dl leabit
xctrl dvdd 0 clk rst_n pd dh dl pd_a trk s a h cmp_en dacp dacn init initb valid ctrl

.tran 1n {tstop} uic

.control
set num_threads=1
save vdd#branch pd_a
run
rusage time

* Awake before power-down, as a check that the macro was running
meas tran i_awake avg vdd#branch from=200n to=270n
let i_awake_ma = -i_awake * 1000
echo "i_awake_ma = $&i_awake_ma"

* Clock stopped
meas tran i_stop avg vdd#branch from=700n to=1000n
let i_stop_ua = -i_stop * 1e6
echo "i_stop_ua = $&i_stop_ua"

* Clock running
meas tran i_run avg vdd#branch from=1200n to=1500n
let i_ua = -i_run * 1e6
echo "i_ua = $&i_ua"
.endc
.end
