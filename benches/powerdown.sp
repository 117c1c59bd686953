rinola power-down bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
.param pd_rise=40u pd_fall=140u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls. reltol 1e-5 and
* vntol 1e-7 keep the solver's error well under the 0.49 mv wake-up band
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(vout) v(vdd) v(xdut.xa.vbp) i(vsup) i(vrefsrc) v(pd)

* 5 ns steps through the ramp and both pd edges, where the bias lines move fast
tran 5n 180u 0 5n uic
let gap = v(vdd) - v(xdut.xa.vbp)
let idd = -i(vsup)
let iref = -i(vrefsrc)
wrdata powerdown_wave.txt v(vout) v(vdd) gap idd iref v(pd)
.endc
.end
