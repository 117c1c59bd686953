rinola noise bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* the source resistance is noiseless so that only the amplifier and divider count
vsig sig 0 dc {vref} ac 1
rsrc sig vip 1k noisy=0

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

.control
* liveness from a start on the supply ramp, since the operating point alone can land alive
* where the bias would not start; values pass between plots as variables
save v(vout) @n.xdut.xcore.xfc.xtail.nsg13_hv_pmos[ids]
tran 20n 40u uic
meas tran vout_start find v(vout) at=39.9u
meas tran itail_start find @n.xdut.xcore.xfc.xtail.nsg13_hv_pmos[ids] at=39.9u
let itail_ua = abs(itail_start)*1e6
set vout_start = "$&vout_start"
set itail_ua = "$&itail_ua"
echo "vout_start_v = $vout_start"
echo "itail_ua = $itail_ua"

* the save list of the start would hide the noise vectors
delete all
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"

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

* device shares at 10 khz, read by the post script
noise v(vout) vsig lin 3 9.95k 10.05k 1
print all > noise_shares.txt

if abs($vout_start - 1.5) < 0.01 & $itail_ua > 83 & $itail_ua < 249
  echo "en_10k_nv = $en_10k"
  echo "en_lf_uvrms = $en_lf"
  echo "en_1hz_nv = $en_1hz"
else
  echo "dead: output or tail current out of range, no noise figure"
end
.endc
.end
