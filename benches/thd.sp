rinola thd bench
.param code=32 unity_on=0 tramp=2u tsine=20u f0=10k amp=0.25
.include dut.spice
.include pins.spice
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* 2 vpp out at gain 4 from a 1 kohm source
vsig sig 0 dc {vref} sin({vref} {amp} {f0} {tsine})
rsrc sig vip 1k

.options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-17

.control
save v(vout) v(sig) v(vdd) v(xdut.xa.vbp) i(vsup)
tran 10n 420u 0 10n uic
let gap = v(vdd) - v(xdut.xa.vbp)
let idd = -i(vsup)
wrdata thd_wave.txt v(vout) v(sig) gap idd
.endc
.end
