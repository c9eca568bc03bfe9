* Leabit burst conversion

.include tb/macro.inc

.param tclk=33.333n
.param tstart=5n
* The level of frame j holds from clock 2 + 32 j until its sampling edge
.param tlevel1={tstart + tclk*34 + 2n}
.param tlevel2={tstart + tclk*66 + 2n}
.param tlevel3={tstart + tclk*98 + 2n}
.param tstop={tstart + tclk*131 + 5n}

* Clock running, power-down low
vgate clk_gate 0 1
vpd pd 0 0

* Differential input, 200 ps edges
* The levels are -399 mV, 0 V, +100.4 mV (a sub-ADC threshold) and +399 mV.
* The controller writes each code to codes.txt, and scripts/codes.tcl compares
* them with these levels.
vinp_src inp_src 0 pwl(0 0.4005 {tlevel1} 0.4005 {tlevel1 + 200p} 0.6
+ {tlevel2} 0.6 {tlevel2 + 200p} 0.6502 {tlevel3} 0.6502 {tlevel3 + 200p} 0.7995)
vinn_src inn_src 0 pwl(0 0.7995 {tlevel1} 0.7995 {tlevel1 + 200p} 0.6
+ {tlevel2} 0.6 {tlevel2 + 200p} 0.5498 {tlevel3} 0.5498 {tlevel3 + 200p} 0.4005)

.tran 1n {tstop} uic

.control
set num_threads=1
save vdd vdd#branch vrefp_src#branch vrefn_src#branch valid xmacro.o2p xmacro.o2n xmacro.o1p xmacro.o1n
run
rusage time

* Average analog power over three whole frames
let power_mw = -v(vdd) * vdd#branch * 1000
meas tran p_avg avg power_mw from=238.33n to=3438.3n
echo "p_mw = $&p_avg"

* Average the reference currents over the same frames
* Positive is drawn from vrefp and returned into vrefn.
let irefp_ua = -vrefp_src#branch * 1e6
let irefn_ua = vrefn_src#branch * 1e6
meas tran i_refp avg irefp_ua from=238.33n to=3438.3n
meas tran i_refn avg irefn_ua from=238.33n to=3438.3n
echo "i_refp_ua = $&i_refp"
echo "i_refn_ua = $&i_refn"
.endc
.end
