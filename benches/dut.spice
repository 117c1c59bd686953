* rinola with the sar input model and the bench reference
.include ../netlist/rinola.spice

xdut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 rinola

* sar input
rload vout 0 10k
cload vout 0 10p

* buffered reference, 10 ohm source unless a run sets rvref
.param rvref=10
vrefsrc refsrc 0 {vref}
rref refsrc vref {rvref} noisy=0
