* Leabit wake-up

.include cells/residue.sp
.include cells/leabit.sp
.include tb/ctrl.inc

.param tclk=33.333n
.param tstart=5n
.param trelease={tstart + 6*tclk + 0.6n}
.param tstop={tstart + 43*tclk}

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
vclk clk_src 0 pulse(0 {dvdd} {tstart} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_src clk 50

* Reset, then the power-down release
* pd falls 0.6 ns after a rising clock edge, the worst phase for the
* synchroniser. scripts/codes.tcl takes trelease as its -release time.
vrst rst_n 0 pwl(0 0 20n 0 20.2n {dvdd})
vpd pd 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease + 200p} 0)

* Differential input of +360 mV through 100 ohm per side
* At x = 0.9 the residues are 0.8, 0.6, 0.2 and 0.4, so a core that is not
* ready cannot land on the right code.
vinp_src inp_src 0 0.78
vinn_src inn_src 0 0.42
rinp inp_src vinp 100
rinn inn_src vinn 100

* Macro and controller
xmacro vdd 0 vinp vinn vrefp vrefn vcm clk pd_a trk s a h cmp_en dacp dacn init initb dh dl leabit
xctrl dvdd 0 clk rst_n pd dh dl pd_a trk s a h cmp_en dacp dacn init initb valid ctrl

.tran 1n {tstop} uic

.control
set num_threads=1
save vdd#branch valid xmacro.ptrke xmacro.vcmfb xmacro.vbn
run
rusage time

* State of the bias at the first sampling instant
meas tran t_sample when v(xmacro.ptrke)=0.6 fall=1
meas tran vcmfb_v find v(xmacro.vcmfb) at=t_sample
meas tran vbn_v find v(xmacro.vbn) at=t_sample
let t_clock = t_sample - 33.333e-9
meas tran i_sample avg vdd#branch from=$&t_clock to=$&t_sample
let i_sample_ma = -i_sample * 1000
echo "i_sample_ma = $&i_sample_ma"
.endc
.end
