rinola model second harmonic from the first stage's gm against common mode

vdd vdd 0 3.3
vin in 0 sin(1.5 0.25 10k)
vunity unity 0 0
vt5 trim5 0 3.3
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vpd pd 0 0

* gm flat in common mode
vreflat refflat 0 1.5
rrefflat refflat vrefflat 10
rinflat in vipflat 1k
nflat vdd 0 vrefflat vipflat voutflat unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_flat
rloadflat voutflat 0 10k
cloadflat voutflat 0 10p
.model rinola_flat rinola_va gm1_a1=0

* gm rising with common mode
vrefslope refslope 0 1.5
rrefslope refslope vrefslope 10
rinslope in vipslope 1k
nslope vdd 0 vrefslope vipslope voutslope unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_slope
rloadslope voutslope 0 10k
cloadslope voutslope 0 10p
.model rinola_slope rinola_va gm1_a1=0.5

.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
pre_set num_threads=1
pre_osdi $rinola_osdi
tran 20n 300u 0 20n
wrdata model_hd2.txt v(voutflat) v(voutslope)
.endc

.end
