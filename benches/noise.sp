rinola noise bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
.include liveness.spice
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* the source resistance is noiseless so that only the amplifier and divider count
vsig sig 0 dc {vref} ac 1
rsrc sig vip 1k noisy=0

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
* liveness from a start on the supply ramp, since the operating point alone can land alive
* where the bias would not start; values pass between plots as variables
save v(vout) v(vdd) v(xdut.xa.vbp) i(vsup)
tran 5n 40u 0 5n uic
let gap = v(vdd) - v(xdut.xa.vbp)
meas tran vout_start find v(vout) at=39.9u
meas tran gap_start find gap at=39.9u
meas tran idd_start avg i(vsup) from=35u to=39.9u
set start_live = 0
if abs(vout_start - 1.5) < live_vout & gap_start > live_gap_min & gap_start < live_gap_max & -idd_start > live_idd_min & -idd_start < live_idd_max
  set start_live = 1
end
echo "vout_start_v = $&vout_start"
echo "vbp_gap_start_v = $&gap_start"

* the operating point that .noise linearises about must be the live one too
delete all
op
let vout_op = v(vout)
let gap_op = v(vdd) - v(xdut.xa.vbp)
let idd_op = -i(vsup)
set op_live = 0
if abs(vout_op - 1.5) < live_vout & gap_op > live_gap_min & gap_op < live_gap_max & idd_op > live_idd_min & idd_op < live_idd_max
  set op_live = 1
end
echo "vout_op_v = $&vout_op"
echo "vbp_gap_op_v = $&gap_op"

* spot densities
noise v(vout) vsig lin 1 10k 10k
let value = onoise_spectrum/4*1e9
set en_10k = "$&value"
noise v(vout) vsig lin 1 1 1
let value = onoise_spectrum/4*1e9
set en_1hz = "$&value"

* 0.5 to 150 hz integral
* the run leaves its integrated plot current, whose onoise_total is in volts rms
noise v(vout) vsig dec 50 0.5 150
let value = onoise_total/4*1e6
set en_lf = "$&value"

if $start_live = 1 & $op_live = 1
  echo "en_10k_nv = $en_10k"
  echo "en_lf_uvrms = $en_lf"
  echo "en_1hz_nv = $en_1hz"
else
  echo "dead: output, vbp or supply current out of its live window at the start or at the operating point, no noise figure"
end

* spectrum for the datasheet
* the sweep leaves its integrated plot current, so the spectrum is one plot back
noise v(vout) vsig dec 20 0.5 10meg
setplot previous
let en_density = onoise_spectrum/4
wrdata noise_density.txt en_density
.endc
.end
