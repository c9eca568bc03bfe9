* Leabit wake-up

.include tb/macro.inc

.param tclk=33.333n
.param tstart=5n
.param trelease={tstart + 6*tclk + 0.6n}
.param tstop={tstart + 43*tclk}

* Clock running, then the power-down release
* pd falls 0.6 ns after a rising clock edge, the worst phase for the
* synchroniser. scripts/codes.tcl takes trelease as its -release time.
vgate clk_gate 0 1
vpd pd 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease + 200p} 0)

* Differential input of +360 mV
* At x = 0.9 the residues are 0.8, 0.6, 0.2 and 0.4, so a core that is not
* ready cannot land on the right code.
vinp_src inp_src 0 0.78
vinn_src inn_src 0 0.42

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
