rinola supply current bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
.include liveness.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
save v(vout) i(vsup) v(vdd) v(xdut.xa.vbp)
* 5 ns steps through the ramp, where 20 ns stalled on vbp (unity mode, ff_hot)
tran 5n 80u 0 5n uic
meas tran idd avg i(vsup) from=70u to=80u
meas tran vout_end find v(vout) at=80u
let gap = v(vdd) - v(xdut.xa.vbp)
meas tran gap_end find gap at=80u
let idd_ua = -idd*1e6
echo "vout_end_v = $&vout_end"
echo "vbp_gap_v = $&gap_end"

if abs(vout_end - 1.5) < live_vout & gap_end > live_gap_min & gap_end < live_gap_max & -idd > live_idd_min & -idd < live_idd_max
  echo "idd_ua = $&idd_ua"
else
  echo "dead: output, vbp or supply current out of its live window, no supply figure ($&idd_ua uA)"
end
.endc
.end
