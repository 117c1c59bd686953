rinola operating point bench
.param code=32 unity_on=0
.include dut.spice
.include pins.spice
vsup vdd 0 {vdd}
vsig sig 0 {vref}
rsrc sig vip 1k

.control
op
let tail_ua = abs(@n.xdut.xa.xcore.xfc.xtail.nsg13_hv_pmos[ids])*1e6
let pair_ua = abs(@n.xdut.xa.xcore.xfc.xm1.nsg13_hv_pmos[ids])*1e6
let pair_gm_us = @n.xdut.xa.xcore.xfc.xm1.nsg13_hv_pmos[gm]*1e6
let sink_ua = abs(@n.xdut.xa.xcore.xfc.xs1.nsg13_hv_nmos[ids])*1e6
let branch_ua = abs(@n.xdut.xa.xcore.xfc.xc1.nsg13_hv_nmos[ids])*1e6
let mirror_ua = abs(@n.xdut.xa.xcore.xfc.xp1.nsg13_hv_pmos[ids])*1e6
let driver_ua = abs(@n.xdut.xa.xout.xmp.nsg13_hv_pmos[ids])*1e6
let driver_gm_us = @n.xdut.xa.xout.xmp.nsg13_hv_pmos[gm]*1e6
let driver_cgg_ff = abs(@n.xdut.xa.xout.xmp.nsg13_hv_pmos[cgg])*1e15
let osink_ua = abs(@n.xdut.xa.xout.xmn.nsg13_hv_nmos[ids])*1e6
let supply_ua = -i(vsup)*1e6
let x_v = v(xdut.xa.x)
let fa_v = v(xdut.xa.xcore.fa)
let vout_v = v(vout)
echo "tail_ua = $&tail_ua"
echo "pair_ua = $&pair_ua"
echo "pair_gm_us = $&pair_gm_us"
echo "sink_ua = $&sink_ua"
echo "branch_ua = $&branch_ua"
echo "mirror_ua = $&mirror_ua"
echo "driver_ua = $&driver_ua"
echo "driver_gm_us = $&driver_gm_us"
echo "driver_cgg_ff = $&driver_cgg_ff"
echo "osink_ua = $&osink_ua"
echo "supply_ua = $&supply_ua"
echo "x_v = $&x_v"
echo "fa_v = $&fa_v"
echo "vout_v = $&vout_v"
.endc
.end
