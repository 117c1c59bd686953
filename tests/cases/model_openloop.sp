rinola model open-loop response

vdd vdd 0 3.3
vrefsrc refsrc 0 1.5
rref refsrc vref 10
vin in 0 dc 1.5 ac 1
rin in vip 1k
vunity unity 0 3.3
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

* the tap is inside the model, so the loop stays closed and the amplifier's own gain
* a = vout / (vip - fb) is taken from the unity-mode response, where fb is vout
.control
pre_set num_threads=1
pre_osdi $rinola_osdi
ac dec 50 1 1g
let aol = v(vout) / (v(vip) - v(vout))
let aol_db = db(aol)
let aol_phase = 180 / pi * cph(aol)
meas ac ugf when aol_db=0
meas ac phase_ugf find aol_phase at=ugf
meas ac dc_gain_db find aol_db at=1
let phase_margin = 180 + phase_ugf
print ugf phase_margin dc_gain_db
.endc

.end
