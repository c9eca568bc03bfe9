* Leabit sleep current

.include tb/macro.inc

.param tclk=33.333n
.param tstart=5n
.param tsleep={tstart + 8*tclk + 18n}
.param tresume=1000n
.param tstop=1500n

* Clock gate
* The clock stops 2 ns after pd rises, before the synchroniser sees an edge,
* and runs again at tresume with pd still high.
vgate clk_gate 0 pwl(0 1 {tsleep + 2n} 1 {tsleep + 2.2n} 0 {tresume} 0 {tresume + 200p} 1)

* A short wake, then power-down
vpd pd 0 pwl(0 0 {tsleep} 0 {tsleep + 200p} {dvdd})

* Differential input at mid-scale
vinp_src inp_src 0 0.6
vinn_src inn_src 0 0.6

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
