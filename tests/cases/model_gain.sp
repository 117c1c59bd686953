rinola model closed-loop gain in gain-4 and unity mode

vdd vdd 0 3.3
vrefsrc refsrc 0 1.5
rref refsrc vref 10
vin in 0 1.5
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

.control
pre_set num_threads=1
pre_osdi $rinola_osdi
dc vin 1.45 1.55 0.05
let gain4 = (v(vout)[2] - v(vout)[0]) / (v(in)[2] - v(in)[0])
print gain4
alter vunity dc=3.3
dc vin 1.45 1.55 0.05
let gain1 = (v(vout)[2] - v(vout)[0]) / (v(in)[2] - v(in)[0])
print gain1
.endc

.end
