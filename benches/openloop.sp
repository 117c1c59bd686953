rinola open-loop bench
.param code=32 unity_on=0 tramp=10u
.include pins.spice
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsig sig 0 {vref}
rsrc sig vip 1k

* gear integration rides through the start-up edge where trapezoidal stalls
.options method=gear reltol=1e-4

* rinola with its loop opened between the sense switch and the inverting input, for a
* voltage and a current injection (middlebrook)
.include ../netlist/rinola.spice
.include fixture.spice
.include liveness.spice
xdut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd sense inn rinola_open

vreturn sense inj 0
vinject inn inj dc 0 ac 1
iinject 0 inj dc 0 ac 0

* sense gate on-resistance from the output, 1 mv across, at three output levels
.param rtest_low=0.5 rtest_mid=1.5 rtest_high=2.5
xgon1 vdd 0 on1 vref vdd son1 fb_divider
von1 on1 0 {rtest_low}
vson1 son1 0 {rtest_low-1m}
xgon2 vdd 0 on2 vref vdd son2 fb_divider
von2 on2 0 {rtest_mid}
vson2 son2 0 {rtest_mid-1m}
xgon3 vdd 0 on3 vref vdd son3 fb_divider
von3 on3 0 {rtest_high}
vson3 son3 0 {rtest_high-1m}

.control
* liveness from a start on the supply ramp, since the operating point alone can land alive
* where the bias would not start
save v(vout) v(vdd) v(xdut.vbp) i(vsup)
tran 5n 40u 0 5n uic
let gap = v(vdd) - v(xdut.vbp)
meas tran vout_start find v(vout) at=39.9u
meas tran gap_start find gap at=39.9u
meas tran idd_start avg i(vsup) from=35u to=39.9u
set start_live = 0
if abs(vout_start - 1.5) < live_vout & gap_start > live_gap_min & gap_start < live_gap_max & -idd_start > live_idd_min & -idd_start < live_idd_max
  set start_live = 1
end
echo "vout_start_v = $&vout_start"
echo "vbp_gap_start_v = $&gap_start"
delete all

op
let vout_op = v(vout)
let ron1 = 1m/i(vson1)
let ron2 = 1m/i(vson2)
let ron3 = 1m/i(vson3)
let ron_ohm = max(max(abs(ron1), abs(ron2)), abs(ron3))
echo "vout_op_v = $&vout_op"
echo "ron_tg_ohm = $&ron_ohm"

* voltage injection: the amplifier and the voltage loop gain
ac dec 20 0.1 1g
let amp = v(vout)/(v(vip) - v(inn))
let tv = -v(inj)/v(inn)

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 0.1 1g
let ti = -i(vreturn)/(-i(vinject))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let amp = ac1.amp

let amp_mag = mag(amp)
let amp_phase = 180/pi*cph(amp)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let amp_db = db(amp)
wrdata openloop_amp.txt amp_db amp_phase
meas ac ugf when amp_mag=1 fall=1
meas ac amp_phase_u find amp_phase at=ugf
meas ac fc_gain4 when loop_mag=1 fall=1
meas ac loop_phase_c find loop_phase at=fc_gain4
let dc_gain = 20*log10(amp_mag[0])
let ugf_mhz = ugf/1e6
let pm = 180 + amp_phase_u
let pm_gain4 = 180 + loop_phase_c
let fc_gain4_mhz = fc_gain4/1e6

if $start_live = 1
  echo "dc_gain_db = $&dc_gain"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
  echo "pm_gain4_deg = $&pm_gain4"
  echo "fc_gain4_mhz = $&fc_gain4_mhz"
else
  echo "dead: output, vbp or supply current out of its live window, no loop figure"
end
.endc
.end
