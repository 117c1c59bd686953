rinola core bench
.param code=32
.include ../netlist/bias.spice
.include ../netlist/out_stage.spice
.include ../netlist/fb_divider.spice
.include ../netlist/rinola_core.spice
.include pins.spice
.include liveness.spice
.param unity_on=0
vsup vdd 0 {vdd}
* a differential drive: vfb is 3/4 of vref while vout stays at ac ground, so the
* reference's -2/3 puts -0.5 on the inverting input against +0.5 on vip
vrefsrc vref 0 dc {vref} ac -0.666667
vsig vip 0 dc {vref} ac 0.5

* the core between its own bias and its load, the gain-4 loop closed through the divider
xbias vdd 0 vbp vbpc vbnc vbn vbo 0 bias
xcore vdd 0 vip vfb x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 rinola_core
xout vdd 0 xo vout vbo 0 out_stage
xfb vdd 0 vout vref unity vfb fb_divider
rload vout 0 10k
cload vout 0 10p

* x is held at ac ground by a large capacitor, so the current through vx is the first
* stage's output current and the loop still sets every dc voltage
vx x xo 0
chold xo 0 1

.control
op
let vout_op = v(vout)
let gap_op = v(vdd) - v(vbp)
echo "vout_op_v = $&vout_op"
echo "vbp_gap_op_v = $&gap_op"
set op_live = 0
if abs(vout_op - 1.5) < live_vout & gap_op > live_gap_min & gap_op < live_gap_max
  set op_live = 1
end
ac dec 50 1k 100meg
let gm1 = -i(vx)/(v(vip) - v(vfb))
let phase = 180/pi*cph(gm1)
let gm1_mag = mag(gm1)
meas ac gm1_dc find gm1_mag at=1k
meas ac phase_dc find phase at=1k
meas ac phase_10m find phase at=10meg
let excess = phase_dc - phase_10m
let gm1_us = gm1_dc*1e6
if $op_live = 1
  echo "gm1_us = $&gm1_us"
  echo "excess_phase_deg = $&excess"
else
  echo "dead: output or vbp out of its live window, no core figure"
end
.endc
.end
