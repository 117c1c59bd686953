v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR input} 210 -180 0 0 0.3 0.3 {}
T {front end, 1 kOhm source} -560 -320 0 0 0.3 0.3 {}
T {reference, 10 Ohm source} -560 40 0 0 0.3 0.3 {}
T {supply, 10 us ramp} -880 -320 0 0 0.3 0.3 {}
T {trim code 32, gain 4, powered up} -300 260 0 0 0.3 0.3 {}
N 140 -120 320 -120 {lab=VOUT}
N 240 -120 240 -90 {lab=VOUT}
N 320 -120 320 -90 {lab=VOUT}
N -480 -160 -480 -130 {lab=SIG}
N -480 200 -480 230 {lab=REFSRC}
C {rinola.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {gnd.sym} 0 200 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -140 -120 0 0 {name=p2 lab=VIP}
C {lab_pin.sym} -140 -80 0 0 {name=p3 lab=VREF}
C {lab_pin.sym} 140 -120 0 1 {name=p4 lab=VOUT}
C {lab_pin.sym} -140 -40 0 0 {name=p5 lab=GND}
C {lab_pin.sym} -140 0 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} -140 20 0 0 {name=p7 lab=GND}
C {lab_pin.sym} -140 40 0 0 {name=p8 lab=GND}
C {lab_pin.sym} -140 60 0 0 {name=p9 lab=GND}
C {lab_pin.sym} -140 80 0 0 {name=p10 lab=GND}
C {lab_pin.sym} -140 100 0 0 {name=p11 lab=GND}
C {lab_pin.sym} -140 140 0 0 {name=p12 lab=GND}
C {res.sym} 240 -60 0 0 {name=Rload value=10k m=1}
C {capa.sym} 320 -60 0 0 {name=Cload value=10p m=1}
C {gnd.sym} 240 -30 0 0 {name=l2 lab=GND}
C {gnd.sym} 320 -30 0 0 {name=l3 lab=GND}
C {res.sym} -480 -190 0 0 {name=Rsrc value=1k m=1}
C {vsource.sym} -480 -100 0 0 {name=Vsig value=\{vref\}}
C {lab_pin.sym} -480 -220 0 0 {name=p13 lab=VIP}
C {gnd.sym} -480 -70 0 0 {name=l4 lab=GND}
C {lab_pin.sym} -480 -130 0 1 {name=p16 lab=SIG}
C {res.sym} -480 170 0 0 {name=Rref value=10 m=1}
C {vsource.sym} -480 260 0 0 {name=Vrefsrc value=\{vref\}}
C {lab_pin.sym} -480 140 0 0 {name=p14 lab=VREF}
C {gnd.sym} -480 290 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -480 230 0 1 {name=p17 lab=REFSRC}
C {vsource.sym} -720 -200 0 0 {name=Vsup value="pwl(0 0 10u \{vdd\})"}
C {lab_pin.sym} -720 -230 0 0 {name=p15 lab=VDD}
C {gnd.sym} -720 -170 0 0 {name=l6 lab=GND}
C {code_shown.sym} -820 380 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {code_shown.sym} -60 380 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3 vref=1.5
.options method=gear reltol=1e-4
.control
save v(vout) i(vsup)
tran 5n 40u 0 5n uic
meas tran idd avg i(vsup) from=30u to=40u
meas tran vout_end find v(vout) at=40u
let idd_ua = -idd*1e6
echo vout_v = $&vout_end
echo idd_ua = $&idd_ua
.endc
"}
