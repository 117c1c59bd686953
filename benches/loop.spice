* supply on a ramp and the source at the reference through the front end's 1 kohm
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

* rinola with its loop opened between the sense switch and the inverting input, for a
* voltage and a current injection (middlebrook)
.include fixture.spice
.include liveness.spice
xdut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd sense inn rinola_open

vreturn sense inj 0
vinject inn inj dc 0 ac 1
iinject 0 inj dc 0 ac 0
