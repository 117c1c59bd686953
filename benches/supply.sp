rinola supply current bench
.param code=32 unity_on=0 tramp=10u
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4
rsrc sig vip 1k

.control
save v(vout) i(vsup) @n.xdut.xcore.xfc.xtail.nsg13_hv_pmos[ids]
tran 20n 80u uic
meas tran idd avg i(vsup) from=70u to=80u
meas tran vout_end find v(vout) at=80u
meas tran itail_end find @n.xdut.xcore.xfc.xtail.nsg13_hv_pmos[ids] at=80u
let itail_ua = abs(itail_end)*1e6
echo "itail_ua = $&itail_ua"
echo "vout_end_v = $&vout_end"

* the figure stands only when the circuit is alive: vout at the reference, tail within half of its 166 ua design
if abs(vout_end - 1.5) < 0.01 & itail_ua > 83 & itail_ua < 249
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "dead: output or tail current out of range, no supply figure"
end
.endc
.end
