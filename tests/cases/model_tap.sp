rinola model second harmonic from the tap's capacitance and from the tap gate's on-resistance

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

* linear tap and gate
vrefflat refflat 0 1.5
rrefflat refflat vrefflat 10
rinflat in vipflat 1k
nflat vdd 0 vrefflat vipflat voutflat unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_flat
rloadflat voutflat 0 10k
cloadflat voutflat 0 10p
.model rinola_flat rinola_va ctap=1p

* tap capacitance rising with the tap
vreftap reftap 0 1.5
rreftap reftap vreftap 10
rintap in viptap 1k
ntap vdd 0 vreftap viptap vouttap unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_tap
rloadtap vouttap 0 10k
cloadtap vouttap 0 10p
.model rinola_tap rinola_va ctap=1p ctap_a1=1

* tap gate's on-resistance rising with the tap
vrefgate refgate 0 1.5
rrefgate refgate vrefgate 10
ringate in vipgate 1k
ngate vdd 0 vrefgate vipgate voutgate unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_gate
rloadgate voutgate 0 10k
cloadgate voutgate 0 10p
.model rinola_gate rinola_va ctap=1p ron_tap=2k ron_tap_a1=1

.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
pre_set num_threads=1
pre_osdi $rinola_osdi
tran 20n 300u 0 20n
wrdata model_tap.txt v(voutflat) v(vouttap) v(voutgate)
.endc

.end
