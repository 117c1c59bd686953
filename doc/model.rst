Behavioural model
=================

model/rinola.va is a Verilog-A model of the whole amplifier for OpenVAF, written in
continuous time only. It has the pins of the subcircuit ``rinola`` in the same order, so a
bench can put it where the transistors were. ``make model`` compiles it to
build/model/rinola.osdi, which signoff loads into every simulation through ``[spice] osdi``
of signoff/rinola.toml. The long records (spectra at 100 Hz and 1 kHz, trim statistics over
200 samples) run on the model, because they are too long for the transistors. A 420 us
transient at 10 ns steps takes about 0.3 s on the model and 45 s on the transistors.

Equations
---------

The model follows the transistors stage by stage. The error voltage is

   ve = V(vip) + vos − fb

with the feedback tap fb = V(vref) + k1·w + k2·w² + k3·w³ and w = V(vout) − V(vref). In
unity mode (UNITY high) the tap is V(vout). On the transistors the sense switch connects the
pair's inverting input to the divider's tap, or to VOUT in unity mode, and carries only the
pair's gate current, so its on-resistance enters neither gain. The model therefore has no
element for the switch, and the gain is set by the divider alone in both modes. The divider
stays connected in unity mode, and in both modes a current w/rdiv flows from VOUT into
VREF, so the reference's source impedance sets the gain as it does on the transistors. The
logic pins are read as smooth steps about VDD/2 (width vlogic), because a hard threshold
stops Newton iterations at an edge.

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
folder. rinola_core is the extracted core whenever the run extracts it. The bias nets are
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
     - tanh fit to the dc limit, scaled so that the model's 20 to 80 % slew rate equals the
       transistors' mean of rise and fall
   * - fp1
     - rinola_core's transconductance in ac, phase lag at 10 MHz against 10 kHz
     - one pole with the same lag
   * - c1, cin
     - ac admittance of rinola_core at X and at its inputs (common mode), with out_stage's
       gate and the top level's wire load on X
     - at 1 MHz
   * - cc, rz, co
     - out_stage in ac with VOUT driven and X held
     - impedance from VOUT to X, and the admittance at VOUT, at 1 MHz
   * - p0 to p3, go, go2, go3, gou, vg0, vo0
     - out_stage on a grid of X (±80 mV about rest, 2 mV steps) and VOUT (0.4 to 2.6 V)
     - least squares over ±40 mV of X (uspan)
   * - k1, k2, k3, rdiv
     - fb_divider in gain 4 with VOUT swept from 0.4 to 2.6 V and VREF held
     - cubic in w, and the slope of the current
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

At tt (run below) the fits give gm1 = 1.213 mS, gm1_a1 = −0.0025 /V, imax = 104 uA
(81 uA at dc), r1 = 13.8 MΩ with r1_a1 = 0.93 /V, fp1 = 68 MHz, cc = 12.32 pF, rz = 317 Ω, c1 = 1.38 pF,
p1 = −6.11 mS, go = 50.8 uS, gou = −0.19 mA/V², lsb = 0.424 mV and k1 = 0.25000. The
printed fit errors are below 0.1 % for gm1, r1, lsb, p0, p1, go and k1, 1.5 % for r1_a2,
2.1 % for gm1_a2 and 3.5 % for p3. At ff_hot r1 falls to 3.4 MΩ with r1_a1 = 7.0 /V.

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

The split was run again at tt after the sense switch replaced the gate across R_F
(``signoff sim signoff/rinola.toml distortion --corner tt`` on the extracted core, on top of
commit 201821e). The linear stand-in replaces fb_divider as a whole, so the divider's share
now includes the switch.

.. list-table::
   :header-rows: 1

   * - share
     - HD2 (dBc)
     - HD3 (dBc)
   * - output stage inside its Miller loop
     - −102.23
     - −112.38
   * - first stage
     - −120.11
     - −147.30
   * - divider with the sense switch
     - −111.71
     - −118.13
   * - whole circuit
     - −100.36
     - −108.60

The divider's share rose from −124.61 to −111.71 dBc of HD2, and the whole circuit's HD2 from
−102.99 to −100.36 dBc. The likely mechanism is the switch's on-resistance, which moves with
the signal and carries the displacement current of the pair's input capacitance. That path
lies outside the loop's correction, as the divider does. It was not split further. The model
has neither the switch nor a capacitance at the inverting input, so its THD stays at
−102.35 dBc and the gap to the transistors grows (below).

Agreement with the transistors
------------------------------

Run: ``signoff sim signoff/rinola.toml model --corner tt,ss_cold,ff_hot -j 3`` on the
extracted core, commit ee00549, 2026-12-25. The model_thd row and the project's own rows
model_gain and model_thd_own judge tt only. The other corners are printed for reference.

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
     - −102.35
     - −102.47
     - −101.48
     - −101.22
     - −101.38
     - −101.33
   * - HD2 (dBc)
     - −102.80
     - −102.99
     - −102.12
     - −101.98
     - −101.76
     - −101.73
   * - HD3 (dBc)
     - −112.52
     - −112.13
     - −110.19
     - −109.27
     - −112.15
     - −112.38
   * - THD difference (dB)
     - 0.11
     -
     - 0.26
     -
     - 0.04
     -
   * - gain (V/V)
     - 3.9969
     - 3.9969
     - 3.9978
     - 3.9978
     - 3.9952
     - 3.9952
   * - DC open-loop gain (dB)
     - 115.24
     - 115.23
     - 117.24
     - 117.24
     - 103.84
     - 103.78
   * - f_u (MHz)
     - 14.93
     - 15.02
     - 12.37
     - 12.42
     - 18.18
     - 18.33
   * - phase margin (deg)
     - 76.7
     - 75.5
     - 79.4
     - 78.3
     - 73.4
     - 72.0
   * - slew rate, rise / fall (V/us)
     - 7.30 / 7.27
     - 8.13 / 7.25
     - 5.32 / 5.29
     - 5.87 / 5.23
     - 10.30 / 10.28
     - 11.61 / 10.39

The model slews symmetrically, while the transistors rise 11 to 12 % faster than they fall.
The open-loop figures of the transistors come from the openloop deck (at that commit, loop
opened at the divider's tap, and since the sense switch, between the switch and the pair's
inverting input), those of the model from its own gain in unity mode. Before the first
stage's output conductance became a polynomial (commit fcc3e82), the model read −102.86 dBc
at ff_hot, 1.53 dB better than the transistors, and agreed at tt within 0.10 dB.

After the PD pin was added (``signoff sim signoff/rinola.toml model --corner tt`` on the
same netlists as the split above), the model read −102.35 dBc of THD and a gain of
3.9969, and the transistors −99.70 dBc and 3.9969. model.thd_error_db is 2.65 dB against
the 3 dB limit of model_thd, and most of it is the sense switch's share, which the model
does not carry. The open-loop and slew figures of both moved by less than 0.2 % from the
table.

The common-mode term
~~~~~~~~~~~~~~~~~~~~

The model bench also runs the model's THD with gm1_a1 and gm1_a2 set to zero. At tt the
difference from the transistors grows from 0.11 to 0.92 dB (THD −101.54 dBc), at ss_cold
from 0.26 to 1.38 dB and at ff_hot from 0.04 to 0.14 dB. The term is small (−119 dBc alone
at tt), but its second harmonic lies close in phase to the output stage's, so it moves the
sum by up to 1.4 dB.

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
