* sar input
rload vout 0 10k
cload vout 0 10p

* buffered reference, 10 ohm source unless a run sets rvref
.param rvref=10
vrefsrc refsrc 0 {vref}
rref refsrc vref {rvref} noisy=0
