rinola noise shares bench
.param code=32 unity_on=0
.include dut.spice
.include pins.spice
vsup vdd 0 {vdd}
vsig sig 0 dc {vref} ac 1
rsrc sig vip 1k noisy=0

.control
* device names are the schematic's, so this bench runs with --schematic only
op
noise v(vout) vsig lin 3 9.95k 10.05k 1
print all > noise_shares_10k.txt
noise v(vout) vsig lin 3 0.95 1.05 1
print all > noise_shares_1hz.txt
.endc
.end
