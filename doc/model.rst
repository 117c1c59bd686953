Behavioural model
=================

model/rinola.va is a Verilog-A model of the whole amplifier for OpenVAF, written in
continuous time only. It has the pins of the subcircuit ``rinola`` in the same order, so a
bench can put it where the transistors were. ``make model`` compiles it to
build/model/rinola.osdi, which signoff loads into every simulation through ``[spice] osdi``
of signoff/rinola.toml. The long records (spectra at 100 Hz and 1 kHz, trim statistics over
200 samples) run on the model, because they are too long for the transistors. A 420 us
transient at 10 ns steps takes about 0.5 s on the model and 45 s on the transistors.

Equations
---------

The model follows the transistors stage by stage. The error voltage is

   ve = V(vip) + vos − V(inn)

where inn is the pair's inverting input. The divider's tap is a node fb, driven as a Norton
source: a current (V(fb) − fb_div)/rtap flows from fb to VREF, where

   fb_div = V(vref) + k1·w + k2·w² + k3·w³,  w = V(vout) − V(vref)

is the unloaded tap. cf runs from VOUT to fb, and the rest of the tap's capacitance runs from
fb to VSS as a charge whose capacitance is

   ctap·(1 + ctap_a1·t + ctap_a2·t² + … + ctap_a7·t⁷),  t = V(fb) − vt0

within tspan of vt0. Beyond tspan the capacitance stays at its value at the edge, because the
polynomial is only fitted over the tap's range and the tap starts from 0 V. The sense switch is
two gates into inn, as on the transistors: one from fb with the on-resistance

   ron_tap·(1 + ron_tap_a1·t + ron_tap_a2·t² + ron_tap_a3·t³)

weighted by 1 − level(UNITY), and one from VOUT with ron_out and the same cubic in
wo = V(vout) − vo0 (within wspan), weighted by level(UNITY). Both resistances are held at the
edge value beyond their spans. inn has cin_inn to VSS and nothing else, so no DC current flows
through either gate, and the gain is set by the divider alone in both modes. The divider stays
connected in unity mode, and in both modes a current w/rdiv flows from VOUT into VREF, so the
reference's source impedance sets the gain as it does on the transistors. The logic pins are
read as smooth steps about VDD/2 (width vlogic), because a hard threshold stops Newton
iterations at an edge.

tests/test_model_va.py checks both of the tap's mechanisms on the compiled model with 1 pF
of tap capacitance and a sine of a = 0.25 V on the tap. ctap_a1 = 1 /V must give an HD2 of
rtap·ctap·ctap_a1·a·ω/2, and ron_tap = 2 kΩ with ron_tap_a1 = 1 /V must give
ron_tap·ron_tap_a1·cin_inn·a·ω/2, each within 1 dB.

The first stage is a transconductance into the Miller node X:

   I(X → VSS) = imax·tanh(gm·vy/imax) + ux·(1 + r1_a1·ux + r1_a2·ux²)/r1,
   gm = gm1·(1 + gm1_a1·d + gm1_a2·d²),  d = V(vip) − vcm0,  ux = V(X) − vx0

where vy is ve through one pole at fp1, which lumps the poles of the folded cascode. The
output conductance bends with X, most at ff_hot, where the cascodes at X have the least
headroom. X has
c1 to VSS, and rz in series with cc runs from X to VOUT. The output stage is a polynomial
transconductance from X into VOUT:

   I(VDD → VOUT) = p0 + p1·u + p2·u² + p3·u³ − go·wo − go2·wo² − go3·wo³ − gou·u·wo

with u = V(X) − vg0 and wo = V(vout) − vo0. Beyond uspan from vg0 (and from vx0) the
polynomials in u (and ux) go on along their tangents, because the cubic has a second resting point far from vg0 that a
start from 0 V can find. For the same reason the terms in wo go on along their tangents
beyond wspan from vo0, the edge of the fitted grid, and the cross term is linear in u beyond
uspan. VOUT has co to VSS, VIP has cin, and iq flows from VDD to VSS.

The offset, referred to the input, is

   vos = vos0 + vos_tc·(T − tnom) + lsb·(1 + lsb_tc·(T − tnom))·(code − code0)

where code is the value of TRIM5..TRIM0. A higher code raises VOUT − VIP in unity mode.

With PD high the first stage's current, the output stage's current and iq are multiplied by
on = 1 − level(PD), and a conductance gpull pulls X to VDD, as the transistors' power-down
switch does. VOUT is then held only by the divider from VREF and whatever load is outside,
and no current flows from VDD. Into the 10 kΩ load model with rdiv = 40 kΩ and 10 Ω of
reference, VOUT rests at 0.2999 V and VREF sources 30.0 µA. The restart of the bias after PD
falls is not modelled, so the model's wake-up is the loop's own slewing and says nothing
about the transistors' wake-up time, which the powerdown bench measures. tests/test_model_va.py
checks both levels, the zero supply current with PD high in gain 4 and in unity mode, and
the return to 1.5 V after PD falls, on the compiled model with its default parameters.

Parameters
----------

The model bench (``signoff sim signoff/rinola.toml model``, a command bench in
model/bench.py) simulates the blocks at the run's corner on the netlists of that run, fits
the parameters and writes them, with their fit errors, to model_params.json in its run
folder. Every leaf is its extraction whenever the run extracts it. The bias nets are
held at the values of the live amplifier at rest, read after a 10 us supply ramp, because
the bias cell lost its state in a sweep that steers the pair fully at ss_cold.

.. list-table::
   :header-rows: 1

   * - parameters
     - block simulation
     - fit
   * - gm1, gm1_a1, gm1_a2, vcm0
     - rinola_core with X held at rest: output current against the differential input at 13
       common modes from 1.125 to 1.875 V
     - slope at the zero crossing, then a quadratic in the common mode over ±0.25 V
   * - lsb, code0
     - the same sweep at codes 0, 16, 31, 32, 33, 48 and 63
     - line through the zero crossings against code
   * - r1, r1_a1, r1_a2, vx0
     - rinola_core with the input at its offset and X swept ±0.2 V in 5 mV steps
     - cubic in X over ±40 mV (uspan), vx0 is X at rest
   * - imax
     - rinola_core swept to ±0.4 V, then the transistors' slew in gain 4 (1.2 V step)
     - tanh fit to the dc limit, then scaled until the model's mean 20 to 80 % slew rate is
       within 0.5 % of the transistors' mean of rise and fall: one proportional step, then
       secant steps, at most four runs of the model (doc/failures/model-slew-match.rst)
   * - fp1
     - rinola_core's transconductance in ac, phase lag at 10 MHz against 10 kHz
     - one pole with the same lag
   * - c1, cin, cin_inn
     - ac admittance of rinola_core at X and at its inputs (common mode), with out_stage's
       gate and the top level's wire loads on X and inn
     - at 1 MHz, cin_inn is cin with the wire load on inn
   * - cc, rz, co
     - out_stage in ac with VOUT driven and X held
     - impedance from VOUT to X, and the admittance at VOUT, at 1 MHz
   * - p0 to p3, go, go2, go3, gou, vg0, vo0
     - out_stage on a grid of X (±80 mV about rest, 2 mV steps) and VOUT (0.4 to 2.6 V)
     - least squares over ±40 mV of X (uspan)
   * - k1, k2, k3, rdiv
     - fb_divider in gain 4 with VOUT swept from 0.4 to 2.6 V and VREF held, read at sense
     - cubic in w, and the slope of the current
   * - rtap, cf, ctap, ctap_a1 to ctap_a7, vt0, tspan
     - fb_divider in gain 4 at 45 levels of VOUT from 0.4 to 2.6 V, VREF held: in ac at
       100 kHz, the tap's admittance (at its net fb) for a current into sense, and the tap's
       response to VOUT
     - rtap from the admittance's real part, cf as the imaginary part of response times
       admittance, and the rest of the capacitance as a polynomial of order 7 in the tap's
       level. vt0 is VREF, tspan the half-span of the levels (0.275 V)
   * - ron_tap, ron_tap_a1 to ron_tap_a3
     - fb_divider in gain 4 with +0.5 and −0.5 uA forced into sense, VOUT from 0.4 to 2.6 V
       in 50 mV steps
     - drop from sense to fb over the difference of the currents, cubic in the tap's level
       over ±tspan
   * - ron_out, ron_out_a1 to ron_out_a3
     - the same with UNITY high
     - drop from sense to VOUT, cubic in wo over ±wspan
   * - iq, tnom
     - the amplifier at rest
     - supply current less the load's, and the run's temperature
   * - uspan, wspan
     - none
     - the half-spans of the fits in X (40 mV) and of the out_stage grid in VOUT (1.1 V)
   * - gpull
     - none
     - left at its default of 0.1 mS, which sets only how fast X reaches VDD with PD high
   * - vos0, vos_tc, lsb_tc
     - none in the model bench, which has no mismatch
     - set by ``make trim-stats`` from its own mismatch simulations

At tt (the model bench of the CI run of commit b0b3e79) the fits give gm1 = 1.213 mS,
gm1_a1 = −0.0025 /V, imax = 128 uA (81 uA at dc), r1 = 13.8 MΩ with r1_a1 = 0.93 /V,
fp1 = 68 MHz, cc = 12.33 pF, rz = 459 Ω,
c1 = 1.38 pF, p1 = −6.11 mS, go = 50.8 uS, gou = −0.19 mA/V², lsb = 0.424 mV, k1 = 0.25000,
rtap = 7.25 kΩ, cf = 706 fF (754 fF drawn), ctap = 279 fF, cin_inn = 143 fF and
ron_tap = 237 Ω. The printed fit errors are below 0.1 % for gm1, r1, lsb, p0, p1, go, k1, rtap,
cf, ctap and ron_tap, 1.5 % for r1_a2, 2.1 % for gm1_a2 and 3.5 % for p3. At ff_hot r1 falls
to 3.4 MΩ with r1_a1 = 7.0 /V.

The tap's capacitance to VSS rises by 31.5 fF over the tap's range at tt (26.5 fF at ff_hot,
32.2 fF at ss_cold), most steeply at the low end. That is where the tap gate's PMOS, whose
bulk is at VDD, is likely closest to its threshold. At ss_cold the capacitance also falls at
the top end. A cubic left up to 1.5 fF of error at tt, so the polynomial has order 7, which
leaves 0.16 fF (0.48 fF at ss_cold, the diagnostic tap_fit_max_af).

The output gate's on-resistance peaks near VOUT = 2.3 V (689 Ω at tt), and a cubic over
±1.1 V misses it by up to 48 % of ron_out at tt and ss_cold (6.4 % at ff_hot). It carries only
the current of cin_inn, in unity mode, and with cin_inn it makes a pole above 1 GHz, so the
error does not show in the model's open-loop figures.

Where the distortion comes from
-------------------------------

The split was first run at tt before the model's structure was fixed, and is recorded here
from its runs at tt (``make distortion``) and at ff_hot (``make distortion CORNER=ff_hot``),
both on the extracted core at commit ee00549 (the command bench model/distortion.py). It
judges no row. The thd deck runs five times: as it is, and with one block replaced by a linear
stand-in of the same small-signal values fitted in the same run (the divider by four equal
resistors, the first stage by its transconductance, offset, output resistance, capacitances
and lumped pole, the output stage by its gm and output conductance with the same Miller
network), and once with both the first stage and the divider linear. Harmonics are read as
phasors against the fundamental, so a block's share is the whole circuit's harmonic less
that of the run without the block.

.. list-table::
   :header-rows: 1

   * - run
     - HD2 (dBc)
     - HD2 phase (deg)
     - HD3 (dBc)
     - HD3 phase (deg)
   * - whole circuit
     - −102.99
     - 77.0
     - −112.13
     - −91.6
   * - linear divider
     - −103.10
     - 81.7
     - −112.13
     - −91.6
   * - linear first stage
     - −102.20
     - 83.9
     - −112.37
     - −91.4
   * - linear output stage
     - −116.02
     - −31.7
     - −143.31
     - −92.7
   * - output stage alone
     - −102.22
     - 88.2
     - −112.37
     - −91.4

.. list-table::
   :header-rows: 1

   * - share
     - HD2 (dBc)
     - HD3 (dBc)
   * - output stage inside its Miller loop
     - −102.23
     - −112.38
   * - first stage
     - −119.07
     - −143.33
   * - divider
     - −124.61
     - −176.36
   * - residue, whole less the three shares
     - −163.52
     - −161.90

The output stage makes the distortion. A static calculation on the out_stage grid of the tt
run, made once while the model was planned and not kept in the project, solved for the X
voltage that delivers the load current at each VOUT. X must swing about 30 mV over ±1 V of
output, and the curvature of the stage's current in X and VOUT (including the output
conductance, which changes with the drive) puts about 1.4 mV of second harmonic on X. The
Miller loop turns that into an error current of 2ω·cc·u2, which the first stage must supply,
so the output's HD2 is about 4·u2·(2f/f_u), −102.5 dBc at 10 kHz. The first stage's
transconductance moves by −0.25 % per volt of common mode (a 0.12 % change over ±0.25 V),
which alone gives about 0.5·gm1_a1·ε ≈ −122 dBc with ε ≈ 0.67 mV, the error voltage at
10 kHz. Its offset moves by less than 1 uV over the common-mode range (the bench's
diagnostics vos_cm1 and vos_cm2). The divider's rhigh units see the same voltage each in gain 4, so its tap stays linear
to −125 dBc. The shares add up to the whole within −162 dBc, so the mechanisms do not
interact.

At ff_hot the first stage's share grows to −109.07 dBc of HD2 (output stage −103.56,
divider −124.86, residue −127.59, whole −101.73 dBc). Its output conductance at X falls from
13.8 MΩ at tt to 3.4 MΩ and bends with X (r1_a1 = 7.0 /V against 0.93 /V at tt), because
the cascodes at X have the least headroom there. The nonlinear part of that current must be
met by the first stage at every frequency, so this share does not fall at low frequency as
the output stage's does (doc/long_records.rst).

The model therefore carries the output stage's polynomial in X and VOUT, with the cross term
gou, inside the Miller loop. A fit without the terms in wo², wo³ and u·wo, tried in the same
calculation, left 3.1 uA rms of error against
0.26 uA and moved the static estimate of HD2 from −102.5 to −100.9 dBc.

The sense switch
~~~~~~~~~~~~~~~~

The split was run again at tt after the sense switch replaced the gate across R_F (on top of
commit 201821e). Its linear stand-in replaces fb_divider as a whole, and the divider's share,
with the switch, rose from −124.61 to −111.71 dBc of HD2. The whole circuit's HD2 rose from
−102.99 to −100.36 dBc.

To find the mechanism, the split gained copies of fb_divider with one part changed, built
from netlist/fb_divider.spice by model/distortion.py, and a run of the whole circuit at half
the time step. Run: ``signoff sim signoff/rinola.toml distortion --corner tt`` on the extracted core at commit d800c2f.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - HD2 (dBc)
     - HD2 phase (deg)
     - HD3 (dBc)
     - HD3 phase (deg)
   * - whole
     - none
     - −100.37
     - 80.2
     - −108.62
     - −91.3
   * - linear_divider
     - fb_divider as four equal resistors
     - −103.06
     - 81.8
     - −112.10
     - −91.6
   * - linear_first_stage
     - rinola_core as its stand-in, no capacitance at inn
     - −99.90
     - 85.1
     - −108.72
     - −91.2
   * - linear_output_stage
     - out_stage as its stand-in
     - −113.31
     - 50.6
     - −117.78
     - −90.6
   * - output_stage_alone
     - rinola_core and fb_divider as stand-ins
     - −102.18
     - 88.2
     - −112.34
     - −91.4
   * - gate_short
     - both gates removed, sense tied to fb
     - −102.94
     - 77.0
     - −112.10
     - −91.7
   * - tap_gate_short
     - tap gate removed, sense tied to fb
     - −102.96
     - 76.9
     - −112.10
     - −91.7
   * - tap_gate_shunted
     - tap gate kept, sense also tied to fb
     - −100.70
     - 79.9
     - −108.56
     - −91.3
   * - no_out_gate
     - output gate removed
     - −100.37
     - 80.2
     - −108.62
     - −91.3
   * - no_cf
     - C_F removed
     - −100.37
     - 80.3
     - −108.62
     - −91.2
   * - plain_bars
     - rhigh bars as plain resistors of rdiv/16
     - −100.44
     - 83.7
     - −108.62
     - −91.3
   * - whole_step_5n
     - none, time step 5 ns
     - −100.37
     - 80.2
     - −108.62
     - −91.3

.. list-table::
   :header-rows: 1

   * - share (whole less the run)
     - HD2 (dBc)
     - HD3 (dBc)
   * - output stage inside its Miller loop
     - −102.18
     - −112.35
   * - first stage
     - −120.03
     - −147.27
   * - fb_divider with the sense switch
     - −111.81
     - −118.26
   * - both gates
     - −112.05
     - −118.26
   * - tap gate
     - −111.98
     - −118.25
   * - tap gate's on-resistance (tap_gate_shunted)
     - −128.88
     - −151.63
   * - output gate
     - −168.11
     - −168.77
   * - C_F
     - −156.77
     - −161.70
   * - rhigh bars against plain resistors
     - −124.62
     - −181.92
   * - half the time step
     - −193.93
     - −186.23

The tap gate makes the divider's share. Without it, HD2 and HD3 fall back to those of the
linear divider. Its on-resistance is a small part. With an ideal short across the gate, which
leaves the gate's charge on the tap but takes the current off its resistance, the share falls
to −128.88 dBc. The first stage's stand-in has no capacitance at inn, yet with it the divider
still adds −112.48 dBc of HD2 (linear_first_stage less output_stage_alone). In closed loop the
pair's inverting input follows VIP, so the gate carries the current of the pair's common-mode
capacitance only, not of the 2.2 pF that the openloop bench reads with the loop open. A probe
run, a hand-edited copy of the split's whole deck with a 0 V source in series with the tap
gate (run by hand with ngspice, not kept in the project), read 2.54 nA at 10 kHz through the gate
(about 160 fF), 0.77 uV across it, and 0.09 uV of that at 20 kHz, −129 dBc of the tap's 0.25 V.

The mechanism is the tap gate's own capacitance, which changes with the tap's level and is
charged through the divider's Thevenin resistance (7.25 kΩ at tt). Both shares lie in
quadrature with the fundamental (89.5° for HD2, −90.5° for HD3), as a charge current does,
while the rhigh bars' share lies at 0°, as a static ratio error does. The bars' −124.62 dBc
is the static share that the split found before the switch. C_F, the output gate and the time
step add nothing above −156 dBc.

One more run, with the first stage's stand-in and the tap gate shorted (an earlier state of the
same code, run with the same command), stopped at 0.23 us with "timestep too small" at X. With
neither the pair nor the gate, inn carried only its wire loads. The run was dropped from the
split.

The model carries the mechanism as the transistors do: the tap as a node with its own
capacitance, and the gate's on-resistance between the tap and inn (Equations). The model
bench also runs the model's THD with ctap_a1 to ctap_a7 set to zero and with the gates'
resistances held at ron_tap and ron_out (run below).

.. list-table::
   :header-rows: 1

   * - THD at 10 kHz (dBc)
     - tt
     - ss_cold
     - ff_hot
   * - transistors
     - −99.71
     - −97.35
     - −100.19
   * - model
     - −99.65
     - −97.55
     - −100.22
   * - model, tap capacitance linear
     - −102.08
     - −100.79
     - −101.24
   * - model, gate resistance linear
     - −99.82
     - −97.97
     - −100.30

Before the tap was modelled (commit be1db32, ``signoff sim signoff/rinola.toml model --corner
tt``), the model read −102.31 dBc at tt against the transistors'
−99.71 dBc, 2.60 dB apart.

Agreement with the transistors
------------------------------

Run: the model bench inside ``make spectra`` (``signoff sim signoff/rinola.toml model --corner
tt,ss_cold,ff_hot``, run folder build/records/spectra/model) on the extracted core, commit
b0b3e79. The model_thd row and the project's own rows model_gain and model_thd_own judge tt
only. The other corners are printed for reference.

.. list-table::
   :header-rows: 1

   * - figure
     - tt model
     - tt transistors
     - ss_cold model
     - ss_cold transistors
     - ff_hot model
     - ff_hot transistors
   * - THD at 10 kHz, 2 Vpp (dBc)
     - −99.65
     - −99.71
     - −97.55
     - −97.35
     - −100.22
     - −100.19
   * - HD2 (dBc)
     - −100.24
     - −100.37
     - −98.33
     - −98.20
     - −100.66
     - −100.66
   * - HD3 (dBc)
     - −108.87
     - −108.62
     - −105.75
     - −105.19
     - −110.45
     - −110.64
   * - THD difference (dB)
     - 0.06
     -
     - 0.20
     -
     - 0.03
     -
   * - gain (V/V)
     - 3.9968
     - 3.9969
     - 3.9977
     - 3.9977
     - 3.9952
     - 3.9952
   * - DC open-loop gain (dB)
     - 115.22
     - 115.21
     - 117.23
     - 117.22
     - 103.81
     - 103.76
   * - f_u (MHz)
     - 15.56
     - 15.55
     - 12.96
     - 12.88
     - 18.98
     - 19.04
   * - phase margin (deg)
     - 84.7
     - 83.2
     - 87.4
     - 86.2
     - 81.1
     - 79.5
   * - slew rate, rise / fall (V/us)
     - 7.44 / 7.45
     - 7.82 / 7.14
     - 5.37 / 5.36
     - 5.63 / 5.13
     - 10.64 / 10.71
     - 11.21 / 10.30

The model slews symmetrically, while the transistors rise about 9 % faster than they
fall. The open-loop figures of the transistors come from the openloop deck, with the loop
opened between the sense switch and the pair's inverting input, those of the model from its
own gain in unity mode. Before the first stage's output conductance became a polynomial (commit
fcc3e82), the model read −102.86 dBc at ff_hot, 1.53 dB better than the transistors.

The common-mode term
~~~~~~~~~~~~~~~~~~~~

The model bench also runs the model's THD with gm1_a1 and gm1_a2 set to zero. In the run
above the difference from the transistors grows from 0.06 to 0.65 dB at tt (THD −99.06 dBc),
from 0.20 to 0.85 dB at ss_cold and from 0.03 to 0.14 dB at ff_hot. The term is small (−119
dBc alone at tt), but its second harmonic lies close in phase to the output stage's, so it
moves the sum by up to 0.9 dB.

The planted circuit fault
-------------------------

``divider_swapped_digits`` (tests/faults/divider_swapped_digits.patch) types the bottom bar
of fb_divider with 91.49 um for 19.49 um, which nearly doubles R_G and takes the gain to
about 2.6. signoff/rinola.toml expects it to fail the project's row model_gain. The figures
that follow are from the earlier four-unit divider, whose patch typed the bottom unit with
13.37 um for 13.73 um (gain about 4.08). With that patch applied to a copy of commit 54e3fd2,
``signoff sim signoff/rinola.toml model --corner tt`` printed a model gain of 4.0768
(row 3.96 to 4.04, missed) and a transistor gain of 4.0769, so the transistors would miss
gain_tt and gain as well. THD moved from −102.47 to −102.00 dBc on the transistors and from
−102.35 to −101.93 dBc on the model, and model_thd stayed met (0.07 dB).
