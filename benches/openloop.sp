rinola open-loop bench
.param code=32 unity_on=0 tramp=10u
.include pins.spice
.include ../netlist/rinola.spice
.include loop.spice

* sense gates' on-resistance, each over the range it sees: the output gate over 0.5 to 2.5 v
* with unity high, 1 mv across, and the tap gate over 1.25 to 1.75 v in gain 4. out and ref
* are tied so that the tap sits at their level. the tap is reached only through the divider's
* 7.5 kohm, so its gate takes a forced 0.5 ua (the tap rises by about 5 mv). the current stays
* off outside the sweep because a source that tracked the tap stalled the transient
vsweep sweep 0 0
bout gout 0 v=0.5+2*v(sweep)
bsout sout 0 v=0.5+2*v(sweep)-1m
xgout vdd 0 gout gout vdd sout fb_divider
btap gtap 0 v=1.25+0.5*v(sweep)
istap 0 stap dc 0
xgtap vdd 0 gtap gtap 0 stap fb_divider

.control
.include loop_start.spice

alter istap dc = 0.5u
dc vsweep 0 1 0.02
let ron_out = 1m/abs(i(bsout))
let ron_tap = (v(stap) - v(xgtap.fb))/0.5u
let ron_out_max = vecmax(ron_out)
let ron_tap_max = vecmax(ron_tap)
echo "ron_out_ohm = $&ron_out_max"
echo "ron_tap_ohm = $&ron_tap_max"

alter istap dc = 0
.include loop_gain4.spice

let amp_mag = mag(amp)
let amp_phase = 180/pi*cph(amp)
let amp_db = db(amp)
wrdata openloop_amp.txt amp_db amp_phase
meas ac ugf when amp_mag=1 fall=1
meas ac amp_phase_u find amp_phase at=ugf
let dc_gain = 20*log10(amp_mag[0])
let ugf_mhz = ugf/1e6
let pm = 180 + amp_phase_u

if $start_live = 1
  echo "dc_gain_db = $&dc_gain"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
  echo "pm_gain4_deg = $&pm_gain4"
  echo "fc_gain4_mhz = $&fc_gain4_mhz"
  echo "c_in_ff = $c_in_text"
else
  echo "dead: output, vbp or supply current out of its live window, no loop figure"
end

* unity mode, broken at the same place, from its own start on the ramp
alterparam unity_on=1
reset
save v(vout) v(vdd) v(xdut.vbp) i(vsup)
tran 5n 40u 0 5n uic
let gap = v(vdd) - v(xdut.vbp)
meas tran vout_unity find v(vout) at=39.9u
meas tran gap_unity find gap at=39.9u
meas tran idd_unity avg i(vsup) from=35u to=39.9u
set unity_live = 0
if abs(vout_unity - 1.5) < live_vout & gap_unity > live_gap_min & gap_unity < live_gap_max & -idd_unity > live_idd_min & -idd_unity < live_idd_max
  set unity_live = 1
end
echo "vout_unity_start_v = $&vout_unity"
delete all

* the operating point that ac linearises about must be the live one too
op
let vout_unity_op = v(vout)
let gap_unity_op = v(vdd) - v(xdut.vbp)
let idd_unity_op = -i(vsup)
set unity_op_live = 0
if abs(vout_unity_op - 1.5) < live_vout & gap_unity_op > live_gap_min & gap_unity_op < live_gap_max & idd_unity_op > live_idd_min & idd_unity_op < live_idd_max
  set unity_op_live = 1
end
echo "vout_unity_op_v = $&vout_unity_op"

ac dec 20 0.1 1g
let tv = -v(inj)/v(inn)
set voltage_plot = $curplot
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 0.1 1g
let ti = -i(vreturn)/(-i(vinject))
let unity_loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let unity_mag = mag(unity_loop)
let unity_phase = 180/pi*cph(unity_loop)
meas ac fc_unity when unity_mag=1 fall=1
meas ac unity_phase_c find unity_phase at=fc_unity
let pm_unity = 180 + unity_phase_c
let fc_unity_mhz = fc_unity/1e6

if $unity_live = 1 & $unity_op_live = 1
  echo "pm_unity_deg = $&pm_unity"
  echo "fc_unity_mhz = $&fc_unity_mhz"
else
  echo "dead: output, vbp or supply current out of its live window in unity mode at the start or at the operating point, no unity loop figure"
end
.endc
.end
