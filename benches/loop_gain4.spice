* the gain-4 loop linearised about its operating point, broken at the sense node
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"

* voltage injection: the amplifier and the voltage loop gain
ac dec 20 0.1 1g
let amp = v(vout)/(v(vip) - v(inn))
let tv = -v(inj)/v(inn)

* what the tap sees at the inverting input
let input_c = abs(imag(i(vinject)/v(inn)))/(2*pi*frequency)
meas ac c_in find input_c at=1meg
let c_in_ff = c_in*1e15
set c_in_text = "$&c_in_ff"

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 0.1 1g
let ti = -i(vreturn)/(-i(vinject))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let amp = ac1.amp

let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fc_gain4 when loop_mag=1 fall=1
meas ac loop_phase_c find loop_phase at=fc_gain4
let pm_gain4 = 180 + loop_phase_c
let fc_gain4_mhz = fc_gain4/1e6
