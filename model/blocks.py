"""Block simulations for the model's parameters, each one deck on the netlists of the run."""

import numpy as np

from measure import liveness
from model import decks
from tester.trim import BITS, check_code

SWEEP_CM = np.round(np.arange(1.125, 1.876, 0.0625), 4)
SWEEP_VD = 0.04
STEP_VD = 0.0005
SWEEP_U = 0.08
STEP_U = 0.002
SWEEP_W = 1.1
STEP_W = 0.05
CODES = (0, 16, 31, 32, 33, 48, 63)
LARGE_VD = 0.4
BIAS_NETS = ("vbp", "vbpc", "vbnc", "vbn", "vbo")
GATE_CURRENT = 0.5e-6
TAP_FREQUENCY = 100e3


def trim_levels(code, vdd):
    """{bit: volts}, lsb first; a code outside 0 to 63 raises rather than wrapping."""
    code = check_code(code)
    return {bit: vdd * ((code >> bit) & 1) for bit in range(BITS)}


def trim_sources(code, vdd):
    return "\n".join(f"vt{bit} t{bit} 0 {level}" for bit, level in trim_levels(code, vdd).items())


def bias_sources(rest):
    """The bias nets held at the live amplifier's resting values. The bias cell itself stays
    out of the block decks, because its self-biased loop lost its state in a sweep that
    steers the pair fully at ss_cold."""
    return "\n".join(f"vbias_{net} {net} 0 {rest[net]:.9f}" for net in BIAS_NETS)


def closed_loop(env, folder):
    """The amplifier's resting point in gain 4 after a supply ramp: x, vout and the bias."""
    text = f"""rinola resting point
{decks.transistors(env)}
vsup vdd 0 pwl(0 0 10u {{vdd}})
vsig vip 0 {{vref}}
.options method=gear reltol=1e-4
.control
save v(vout) v(xdut.xa.x) v(vdd) v(xdut.xa.vbp) v(xdut.xa.vbpc) v(xdut.xa.vbnc) v(xdut.xa.vbn) v(xdut.xa.vbo) i(vsup)
tran 5n 40u 0 5n uic
meas tran vbp find v(xdut.xa.vbp) at=39.9u
meas tran vbpc find v(xdut.xa.vbpc) at=39.9u
meas tran vbnc find v(xdut.xa.vbnc) at=39.9u
meas tran vbn find v(xdut.xa.vbn) at=39.9u
meas tran vbo find v(xdut.xa.vbo) at=39.9u
print vbp vbpc vbnc vbn vbo
meas tran vx find v(xdut.xa.x) at=39.9u
meas tran vout find v(vout) at=39.9u
let gapv = v(vdd) - v(xdut.xa.vbp)
meas tran gap find gapv at=39.9u
meas tran idd avg i(vsup) from=35u to=39.9u
echo "rest_vx = $&vx"
echo "rest_vout = $&vout"
echo "rest_gap = $&gap"
echo "rest_idd = $&idd"
.endc
.end
"""
    log = decks.run(folder, "rest", text)
    rest = decks.figures(log, ["rest_vx", "rest_vout", "rest_gap", "rest_idd"] + list(BIAS_NETS))
    if not liveness.alive(rest["rest_vout"], rest["rest_gap"], -rest["rest_idd"],
                          vref=float(env.get("SIGNOFF_VREF", 1.5))):
        raise decks.SimulationError(f"amplifier not alive at rest: {rest}")
    return rest


def first_stage_deck(env, rest):
    """rinola_core with its output held at the resting x: the output current against the
    differential input at each common mode, against x, against code, and its admittances."""
    vdd = float(env["SIGNOFF_VDD"])
    vx = rest["rest_vx"]
    sweeps = []
    for index, cm in enumerate(SWEEP_CM):
        sweeps.append(f"alter vcm dc={cm}\ndc vd {-SWEEP_VD} {SWEEP_VD} {STEP_VD}\n"
                      f"wrdata cm{index}.txt i(vx)\ndestroy all")
    codes = []
    for code in CODES:
        alters = "\n".join(f"alter vt{bit} dc={level}" for bit, level in trim_levels(code, vdd).items())
        codes.append(f"{alters}\ndc vd {-SWEEP_VD} {SWEEP_VD} {STEP_VD}\nwrdata code{code}.txt i(vx)\n"
                     "destroy all")
    restore = "\n".join(f"alter vt{bit} dc={level}" for bit, level in trim_levels(32, vdd).items())
    sweep_lines = "\n".join(sweeps)
    code_lines = "\n".join(codes)
    return f"""rinola_core characterisation
{decks.header(env['SIGNOFF_HEADER'])}
.include {env['SIGNOFF_NETLIST']}
vsup vdd 0 {vdd}
{bias_sources(rest)}
xcore vdd 0 inp inn x vbp vbpc vbnc vbn t5 t4 t3 t2 t1 t0 rinola_core
{trim_sources(32, vdd)}
vcm cm 0 1.5 ac 0
vd d 0 0 ac 0
einp inpd cm d 0 0.5
einn innd cm d 0 -0.5
vminp inpd inp 0
vminn innd inn 0
vx x 0 {vx} ac 0
.options reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
op
destroy all
alter vx acmag=1
ac dec 10 100k 10meg
let yx = -i(vx)
let cx = imag(yx)/(2*pi*frequency)
meas ac core_cx find cx at=1meg
destroy all
alter vx acmag=0
alter vcm acmag=1
ac dec 10 100k 10meg
let cin = imag(i(vminp))/(2*pi*frequency)
meas ac core_cin find cin at=1meg
destroy all
alter vcm acmag=0
alter vd acmag=1
ac dec 10 10k 10meg
let phase = 180/pi*cph(i(vx))
meas ac phase_low find phase at=10k
meas ac phase_high find phase at=10meg
let lag = phase_low - phase_high
echo "core_lag_10meg_deg = $&lag"
alter vd acmag=0
destroy all
{sweep_lines}
alter vcm dc=1.5
{code_lines}
{restore}
dc vx {vx - 0.2} {vx + 0.2} 0.005
wrdata xsweep.txt i(vx)
destroy all
alter vx dc={vx}
dc vd 0 {-LARGE_VD} -0.005
wrdata large_low.txt i(vx)
destroy all
dc vd 0 {LARGE_VD} 0.005
wrdata large_high.txt i(vx)
destroy all
.endc
.end
"""


def output_stage_deck(env, rest):
    """out_stage with its bias, x and vout forced: the current into vout on a grid of both,
    and the capacitance at x."""
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env.get("SIGNOFF_VREF", 1.5))
    vx = rest["rest_vx"]
    return f"""out_stage characterisation
{decks.header(env['SIGNOFF_HEADER'])}
.include {env['SIGNOFF_NETLIST']}
vsup vdd 0 {vdd}
{bias_sources(rest)}
xout vdd 0 x out vbo 0 out_stage
vx x 0 {vx} ac 0
vo out 0 {vref} ac 0
.options reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
op
destroy all
alter vx acmag=1
ac dec 10 100k 10meg
let cx = imag(-i(vx))/(2*pi*frequency)
meas ac out_cx find cx at=1meg
destroy all
alter vx acmag=0
alter vo acmag=1
ac dec 10 100k 10meg
let zxo = 1/i(vx)
let cxo = -1/(2*pi*frequency*imag(zxo))
let rxo = real(zxo)
let cout = imag(-i(vo))/(2*pi*frequency)
meas ac out_cxo find cxo at=1meg
meas ac out_rz find rxo at=1meg
meas ac out_cout find cout at=1meg
destroy all
alter vo acmag=0
dc vx {vx - SWEEP_U} {vx + SWEEP_U + STEP_U / 2} {STEP_U} vo {vref - SWEEP_W} {vref + SWEEP_W + STEP_W / 2} {STEP_W}
wrdata grid.txt i(vo)
.endc
.end
"""


def divider_deck(env):
    """fb_divider with its output forced and its reference held: the tap against the output
    in gain 4, each sense gate's on-resistance, and the tap's admittance against its level."""
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env.get("SIGNOFF_VREF", 1.5))
    sweep = f"vo {vref - SWEEP_W} {vref + SWEEP_W + STEP_W / 20} {STEP_W / 10}"
    gate_sweep = f"vo {vref - SWEEP_W} {vref + SWEEP_W + STEP_W / 2} {STEP_W}"
    levels = " ".join(f"{level:.4f}" for level in vref + np.arange(-SWEEP_W, SWEEP_W + STEP_W / 2, STEP_W))
    omega = 2 * np.pi * TAP_FREQUENCY
    return f"""fb_divider characterisation
{decks.header(env['SIGNOFF_HEADER'])}
.include {env['SIGNOFF_NETLIST']}
vsup vdd 0 {vdd}
xfb vdd 0 out ref unity sense fb_divider
vo out 0 {vref} ac 0
vr ref 0 {vref}
vunity unity 0 0
isense 0 sense dc 0 ac 0
.options reltol=1e-9 abstol=1e-16 vntol=1e-12
.control
dc {sweep}
wrdata divider.txt v(sense) i(vr)
destroy all

* each gate from the difference of two opposite currents into sense
alter isense dc={GATE_CURRENT}
dc {gate_sweep}
wrdata gate_tap_plus.txt v(xfb.fb) v(sense)
destroy all
alter isense dc={-GATE_CURRENT}
dc {gate_sweep}
wrdata gate_tap_minus.txt v(xfb.fb) v(sense)
destroy all
alter vunity dc={vdd}
alter isense dc={GATE_CURRENT}
dc {gate_sweep}
wrdata gate_out_plus.txt v(out) v(sense)
destroy all
alter isense dc={-GATE_CURRENT}
dc {gate_sweep}
wrdata gate_out_minus.txt v(out) v(sense)
destroy all
alter vunity dc=0
alter isense dc=0

* the tap's admittance with the output held, and its transfer from the output
foreach level {levels}
  alter vo dc=$level
  op
  let tap_dc = v(xfb.fb)
  alter isense acmag=1
  ac lin 1 {TAP_FREQUENCY} {TAP_FREQUENCY}
  let admittance = 1/v(xfb.fb)
  let c_total = imag(admittance)/{omega}
  let g_total = real(admittance)
  alter isense acmag=0
  alter vo acmag=1
  ac lin 1 {TAP_FREQUENCY} {TAP_FREQUENCY}
  let forward = v(xfb.fb)*ac1.admittance
  let c_forward = imag(forward)/{omega}
  let g_forward = real(forward)
  alter vo acmag=0
  echo "tap_point $level $&op1.tap_dc $&ac1.c_total $&ac1.g_total $&c_forward $&g_forward"
  destroy all
end
.endc
.end
"""
