rinola static gain bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* input at the reference through the start, then 1.25 and 1.75 v (0.5 and 2.5 v out) for
* 5 us each with 100 ns edges, through the 1 kohm source
vsig sig 0 pwl(0 {vref} 40u {vref} 40.1u 1.25 45u 1.25 45.1u 1.75 50u 1.75)
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
save v(vout) v(vip) v(vdd) v(xdut.xa.vbp) i(vsup) i(vrefsrc)
* 5 ns steps through the ramp, where 20 ns stalled on vbp in unity mode at ff_hot
tran 5n 51u 0 5n uic
let gap = v(vdd) - v(xdut.xa.vbp)
let idd = -i(vsup)
wrdata static_gain_wave.txt v(vout) v(vip) gap idd
let iref = -i(vrefsrc)
wrdata static_gain_vref.txt iref
.endc
.end
