rinola step and overload bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* input levels for vout at 1.0 and 2.0 v, and 0.2 v beyond either rail, in gain 4
.param vip_low={vref - 0.125} vip_high={vref + 0.125}
.param vip_over={vref + (vdd + 0.2 - vref)/4} vip_under={vref - (vref + 0.2)/4}

* 1 v steps up at 35 us and down at 40 us, then overload from 50 to 70 us and from 80 to 100 us,
* 1 ns edges through the 1 kohm source
vsig sig 0 pwl(0 {vref} 30u {vref} 30.001u {vip_low} 35u {vip_low} 35.001u {vip_high}
+ 40u {vip_high} 40.001u {vip_low} 45u {vip_low} 45.001u {vref}
+ 50u {vref} 50.001u {vip_over} 70u {vip_over} 70.001u {vref}
+ 80u {vref} 80.001u {vip_under} 100u {vip_under} 100.001u {vref} 110u {vref})
rsrc sig vip 1k

* the 0.24 mv settling band needs the solver's error well below it: reltol 1e-6 is 1.5 uv at
* the output, vntol 1e-8 and 2 ns steps resolve the tail
.options method=gear reltol=1e-6 vntol=1e-8 abstol=1e-13 chgtol=1e-17

.control
save v(vout) v(sig) v(vdd) v(xdut.xa.vbp) i(vsup)
tran 2n 110u 0 2n uic
let gap = v(vdd) - v(xdut.xa.vbp)
let idd = -i(vsup)
wrdata steps_wave.txt v(vout) v(sig) gap idd
.endc
.end
