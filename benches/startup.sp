rinola start-up bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4
rsrc sig vip 1k

.control
save v(vout)
tran 20n 100u uic

* last time outside the 10 mv window, counted from the start of the ramp
let outside = abs(v(vout) - 1.5) gt 0.01
let settle_us = vecmax(outside * time)*1e6
echo "settle_us = $&settle_us"
.endc
.end
