rinola supply rejection bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
* the live state from a start on the supply ramp, 5 ns steps through the ramp
save v(vout) v(vdd) v(xdut.xa.vbp) i(vsup)
tran 5n 40u 0 5n uic
let gap = v(vdd) - v(xdut.xa.vbp)
meas tran vout_start find v(vout) at=39.9u
meas tran gap_start find gap at=39.9u
meas tran idd_start avg i(vsup) from=35u to=39.9u
let idd_drawn = -idd_start
echo "start $&vout_start $&gap_start $&idd_drawn" > psrr_state.txt
delete all

* ac linearises about its own operating point, which a failed solve can leave in a dead or
* half-started state, so that point is written too and must match the transient's end
op
let vout_op = v(vout)
let gap_op = v(vdd) - v(xdut.xa.vbp)
let idd_op = -i(vsup)
echo "op $&vout_op $&gap_op $&idd_op" >> psrr_state.txt

ac dec 50 10 1g
let transfer = v(vout)/v(vdd)
let rejection_db = -db(transfer)
let phase_deg = 180/pi*cph(transfer)
wrdata psrr_curve.txt rejection_db phase_deg
.endc
.end
