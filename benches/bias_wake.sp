rinola bias wake-up bench
.include ../netlist/rinola_core.spice
.include ../netlist/out_stage.spice
.include pins.spice
.include liveness.spice
.param code=32 unity_on=0 tramp=10u
.param pd_rise=1n pd_fall=20u
.csparam wake_at={pd_fall}
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig vip 0 {vref}

* the bias with its real load: the core as a follower into the sar model, and out_stage
xbias vdd 0 vbp vbpc vbnc vbn vbo pd bias
xcore vdd 0 vip vout x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 rinola_core
xout vdd 0 x vout vbo pd out_stage
rload vout 0 10k
cload vout 0 10p

* branch currents as a mirror sees them. the extraction renames the bias's devices, so
* each line drives a replica of its diode whose drain a buffer holds at the diode's own
* voltage, and the replica's current is read through a 0 V source
xrp rpd vbp vdd vdd sg13_hv_pmos w=18.22u l=2u ng=2 $ as xp1, the vbp diode
vrp rpd rph 0
erp rph 0 vbp 0 1
xrn rnd vbn rns 0 sg13_hv_nmos w=10.46u l=4u ng=2 $ as xn3, the degenerated vbn diode
xrnr rns 0 0 rppd w=1u l=154.27u $ as xrn3
vrn rnh rnd 0
ern rnh 0 vbn 0 1

* gear integration rides through the start-up edge, as in the start-up bench
.options method=gear reltol=1e-4

.control
save v(vdd) v(vbp) v(vbn) v(vout) i(vrp) i(vrn) i(vsup)

* supply up with pd high, pd falls at 20 us; 5 ns steps throughout, so the start-up
* edge and the lines' tails are resolved alike
tran 5n 40u 0 5n uic
meas tran ip_end avg i(vrp) from=38u to=40u
meas tran in_end avg i(vrn) from=38u to=40u
let gap = v(vdd) - v(vbp)
meas tran gap_end avg gap from=38u to=40u
meas tran vout_end avg v(vout) from=38u to=40u
let ip_ua = ip_end*1e6
let in_ua = in_end*1e6
echo "vbp_branch_ua = $&ip_ua"
echo "vbn_branch_ua = $&in_ua"

* last time each current is outside 1 % of its final value, from pd falling
let out_p = abs(i(vrp) - ip_end) gt 0.01*abs(ip_end)
let out_n = abs(i(vrn) - in_end) gt 0.01*abs(in_end)
let vbp_us = (vecmax(out_p*time) - wake_at)*1e6
let vbn_us = (vecmax(out_n*time) - wake_at)*1e6
let settle = vbp_us
if vbn_us > vbp_us
  let settle = vbn_us
end
if abs(vout_end - 1.5) < live_vout & gap_end > live_gap_min & gap_end < live_gap_max
  echo "vbp_settle_us = $&vbp_us"
  echo "vbn_settle_us = $&vbn_us"
  echo "settle_us = $&settle"
else
  echo "dead: output or vbp out of its live window after pd fell, no settling figure"
end
.endc
.end
