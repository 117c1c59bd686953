rinola noise bench
.param code=32 unity_on=0
.include dut.spice
.include pins.spice
vsup vdd 0 {vdd}

* the source resistance is noiseless so that only the amplifier and divider count
vsig sig 0 dc {vref} ac 1
rsrc sig vip 1k noisy=0

.control
* values pass between plots as variables
op
let vout_op = v(vout)
let itail_ua = abs(@n.xdut.xcore.xfc.xtail.nsg13_hv_pmos[ids])*1e6
set vout_op = "$&vout_op"
set itail_ua = "$&itail_ua"
echo "vout_op_v = $vout_op"
echo "itail_ua = $itail_ua"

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

if abs($vout_op - 1.5) < 0.01 & $itail_ua > 80 & $itail_ua < 240
  echo "en_10k_nv = $en_10k"
  echo "en_lf_uvrms = $en_lf"
  echo "en_1hz_nv = $en_1hz"
else
  echo "dead: output or tail current out of range, no noise figure"
end
.endc
.end
