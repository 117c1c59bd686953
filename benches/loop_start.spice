* liveness from a start on the supply ramp, since the operating point alone can land alive
* where the bias would not start
save v(vout) v(vdd) v(xdut.vbp) i(vsup)
tran 5n 40u 0 5n uic
let gap = v(vdd) - v(xdut.vbp)
meas tran vout_start find v(vout) at=39.9u
meas tran gap_start find gap at=39.9u
meas tran idd_start avg i(vsup) from=35u to=39.9u
set start_live = 0
if abs(vout_start - 1.5) < live_vout & gap_start > live_gap_min & gap_start < live_gap_max & -idd_start > live_idd_min & -idd_start < live_idd_max
  set start_live = 1
end
echo "vout_start_v = $&vout_start"
echo "vbp_gap_start_v = $&gap_start"
delete all
