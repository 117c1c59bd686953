rinola model with the power-down pin high, gain-4 and unity mode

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
op
let idd_on = -i(vdd)
let vout_on = v(vout)
print idd_on vout_on
alter vpd dc=3.3
op
let idd_gain4 = -i(vdd)
let vout_gain4 = v(vout)
let iref_gain4 = -i(vrefsrc)
print idd_gain4 vout_gain4 iref_gain4
alter vunity dc=3.3
op
let idd_unity = -i(vdd)
let vout_unity = v(vout)
print idd_unity vout_unity
alter vunity dc=0

* down at 5 us, up again at 15 us
alter @vpd[pwl] = [ 0 0 5u 0 5.005u 3.3 15u 3.3 15.005u 0 ]
tran 5n 30u
meas tran vout_down find v(vout) at=14.9u
meas tran idd_down avg i(vdd) from=14u to=14.9u
meas tran vout_woken find v(vout) at=29.9u
let idd_down_drawn = -idd_down
print vout_down idd_down_drawn vout_woken
.endc

.end
