rinola start-up bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
save v(vout)

* gain 4, then unity, each from every node at 0 v; 5 ns steps through the ramp, where
* 20 ns stalled on vbp in unity mode at ff_hot
tran 5n 100u 0 5n uic
let outside = abs(v(vout) - 1.5) gt 0.01
let settle_us = vecmax(outside * time)*1e6
echo "settle_us = $&settle_us"

alterparam unity_on=1
reset
tran 5n 100u 0 5n uic
let outside = abs(v(vout) - 1.5) gt 0.01
let settle_unity_us = vecmax(outside * time)*1e6
echo "settle_unity_us = $&settle_unity_us"
.endc
.end
