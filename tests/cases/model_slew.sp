rinola model slew on a large input step, gain-4 mode

vdd vdd 0 3.3
vrefsrc refsrc 0 1.5
rref refsrc vref 10
vin in 0 pulse(1.3 1.7 1u 1n 1n 2u 6u)
rin in vip 1k
vunity unity 0 0
vt5 trim5 0 3.3
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vpd pd 0 0
ndut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola
rload vout 0 10k
cload vout 0 10p
.model rinola rinola_va

* the output steps from about 0.7 v to 2.3 v and back, the slope is taken between 30 % and 70 %
.control
pre_set num_threads=1
pre_osdi $rinola_osdi
tran 1n 6u 0 1n
meas tran rise_start when v(vout)=1.18 rise=1
meas tran rise_end when v(vout)=1.82 rise=1
meas tran fall_start when v(vout)=1.82 fall=1
meas tran fall_end when v(vout)=1.18 fall=1
let slew_rise = 0.64 / (rise_end - rise_start)
let slew_fall = 0.64 / (fall_end - fall_start)
print slew_rise slew_fall
.endc

.end
