Design review
=============

The plan was reviewed against the requirements before design work started, again
before the core was drawn, and a third time after every row was signed off. Each finding
below names a failing case worked through the plan, and the test or run that now covers
it. "Full run" is the CI run of
``signoff run signoff/rinola.toml`` and ``signoff run signoff/rinola_core.toml`` on a clean
clone of commit 3dd6a7b, with rinola_core simulated from its merged extraction and the
other blocks from their schematics. "Leaves run" is the CI run of every configuration on
a clean clone of commit 49cb922, with all four leaves drawn and simulated from their
extractions. Figures are given at tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - DR1
     - THD estimated by dividing the driver's open-loop HD2 by the loop gain at the
       fundamental, which overstates it by about 20 dB and would mislead the model
     - likely to miss model_thd
     - THD budgeted per mechanism. The first stage's gm moves little over the ±0.25 V
       common mode (long 2 um tail). The thd deck sets reltol 1e-6 and a 10 ns step
       limit. The model has an explicit X node, rz and cc from X to VOUT, the output
       stage as a polynomial in X and VOUT inside the Miller loop, gm1 as a polynomial
       in the common mode, and the divider as a fitted polynomial (doc/model.rst).
     - thd prints HD2 and HD3 apart. Full run: THD −102.47, −101.22, −101.33 dBc, HD2
       −102.99, −101.98, −101.73 dBc, HD3 −112.13, −109.27, −112.38 dBc. The rerun at
       half the step limit and reltol 1e-7 was made on the first circuit (THD moved by
       less than 0.01 dB) and not repeated on this one. The FFT reads a synthetic
       −110 dBc HD2 within 1 dB (tests/test_thd.py). The distortion split
       (``make distortion``, commit ee00549) gives HD2 shares of −102.23 dBc for the
       output stage, −119.07 for the first stage and −124.61 for the divider at tt, and
       −103.56, −109.07 and −124.86 at ff_hot, where the first stage's output conductance
       bends with X. model_thd at tt (model bench, commit ee00549): 0.11 dB with the
       common-mode term, 0.92 dB without it (ss_cold 0.26 and 1.38, ff_hot 0.04 and
       0.14, printed, not judged). With the sense switch (third run, below) THD reads
       −99.71, −97.35, −100.19 dBc. The tap gate's capacitance, which moves with the tap
       voltage and is charged through the divider's 7.25 kΩ, adds an HD2 share of about
       −112 dBc at tt. The model carries it, and model_thd reads 0.06 dB (doc/model.rst).
   * - DR2
     - VREF's source impedance enters the gain, 1 + R_F/(R_G + Z_ref)
     - likely to miss gain_tt, gain
     - VREF must come from ≤ 10 Ω. Every bench drives it through 10 Ω (parameter
       rvref of benches/fixture.spice).
     - Full run: gain 3.9969, 3.9978, 3.9952. The sweep of rvref over 0, 10, 67 and
       1000 Ω was run on the first circuit (gain 4.0000, 3.9969, 3.9796, 3.7223) and is
       set by the divider alone, which this revision leaves unchanged.
   * - DR3
     - the slack form of the driver's current sum lets the program return a starved
       sink and a driver far from its planned current
     - likely to miss phase_margin
     - the driver current is the variable and the sink is tied to it on a grid of the
       load share. design.py fails when any node's current sum is off by more than 1 %.
     - tests/test_design.py (closed-form common-source stage, which the slack form gets
       wrong, and a doctored solution that fails the check). Operating point of the
       written netlist against the program, see below.
   * - DR4
     - f_u low at ss_cold, p2 close to f_u at ff_hot, Rz = 1/gm2, the gate's resistance
       lowering the unity-mode loop gain
     - risk to ugf, phase_margin
     - constraints at all three corners with one set of sizes: f_u at ss_cold (see
       DR16), p2 ≥ 4 f_u at ff_hot, the fold pole ≥ 5 f_u and the mirror's pole-zero
       doublet ≥ 4 f_u, gate ≤ 1 kΩ at ss_cold. The zero first sat on p2 where gm2 Rz is
       lowest. Since the third review Rz = 1/gm2 + 1/(3 gm1) puts it at three times f_u
       as a lead, never above p2 (DR22).
     - Full run: f_u 15.02, 12.42, 18.32 MHz, margin 75.5, 78.3, 72.0°, gain-4 margin
       64.2, 63.6, 65.2°, gate on-resistance 640, 641, 517 Ω. Crossings (doc/crossings.rst):
       least f_u 12.07 MHz at ss, 3.0 V, 85 °C, least gain-4 margin 61.1° at ff, 3.6 V,
       −20 °C.
   * - DR5
     - a six-step search can end a full step from zero, and a unit current taken from
       the bias makes the correction drift with temperature
     - risk to row 5
     - the search keeps the nearer of two bracketing codes. The program binds σ before
       trim (0.49 mV predicted).
     - trim bench, full run, 30 samples on the extracted core: σ before trim 0.458 mV
       (0.504 mV on the schematic, doc/extraction.rst), trimmed offsets within −0.231 to
       +0.210 mV cold and −0.204 to +0.278 mV hot. The trimmed offset moves by −0.031 of
       the correction at −20 °C and +0.041 of it at 85 °C (doc/trim_samples.rst). The
       unity-mode operating point for one LSB at −20, 27 and 85 °C was not run apart
       from the trim bench.
   * - DR6
     - with the bias in its zero-current state, supply and noise still pass
     - false pass on supply_current and noise
     - every judged figure is printed only when the circuit is live (see DR9 and DR17)
     - fault no_startup (tests/faults/no_startup.patch): startup fails at every corner
       (full run, faults check). On a copy with the patch and the extracted core,
       ``signoff sim`` of supply, noise, openloop and startup at the three corners read
       100 us for both start-up rows and printed no figure for supply, noise or openloop.
       The dead copy drew 232 to 380 uA with VDD − V(vbp) at 0.11 to 0.18 V and VOUT at
       2.19 to 3.16 V.
   * - DR7
     - the flicker at 1 Hz misses the 0.5 to 150 Hz stretch row, and a larger pair adds a
       feedback pole in gain 4
     - misses the stretch row, risk to stability_gain4
     - see DR15. The gain-4 margin is measured on the real loop.
     - noise, full run: 14.51, 14.87, 14.08 nV/rtHz at 10 kHz, 1.38, 1.15, 1.25 uV/rtHz
       at 1 Hz, 2.60, 2.40, 2.87 uVrms from 0.5 to 150 Hz (stretch row missed, listed
       open). Gain-4 margin as in DR4.
   * - DR8
     - no per-run cost for the longest benches, and the DAC counted twice in the budget
     - bookkeeping
     - sinks sized for pair, branch and half the DAC (the program's fold current sum).
       Run times recorded here and in DR13.
     - whole .ci/run 4 min 42 s on 8 cores: the rinola run's benches 143 s and its fault
       32 s, the core's run about 30 s.

The second review read the revised plan and the first circuit before the core was
drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - DR9
     - liveness read the tail device by its schematic name, which the extraction
       renames and splits into fingers
     - every row fails once the core is extracted
     - every bench and the trim tester tell a live circuit by nets only: VOUT within
       0.1 V of the reference, VDD − V(vbp) between 0.5 and 1.6 V and the supply current
       between 450 uA and 1.4 mA (benches/liveness.spice, read by measure/liveness.py).
       op and the noise shares run with ``--schematic`` outside CI (``make op``,
       ``make shares``).
     - every row is printed at every corner on the extracted core (full run). Live
       circuits read VDD − V(vbp) of 0.83, 0.90, 0.77 V and 661 to 1099 uA, dead copies
       0.10 to 0.18 V and 232 to 380 uA (DR6). tests/test_liveness.py.
   * - DR10
     - the model-moving circuit fault cannot be caught by model_thd
     - planning
     - the model bench also prints the model's own gain and THD, judged at tt by the
       project's rows model_gain (3.96 to 4.04) and model_thd_own (≤ −70 dBc). The fault
       divider_swapped_digits types R_G's bottom bar as 91.49 um for 19.49 um (on the
       earlier four-unit divider, 13.37 um for 13.73 um). The 200-sample
       trim statistics take their spread, step and drift from mismatch runs that
       ``make trim-stats`` makes itself.
     - with the fault on a copy of 54e3fd2, the model bench at tt printed a model gain of
       4.0768 (model_gain missed) and a transistor gain of 4.0769, THD −102.00 dBc on the
       transistors and −101.93 dBc on the model, and model_thd 0.07 dB (met). CI runs the
       fault in every ``signoff run``. In the third run the sixteen-bar patch fails
       model_gain as expected.
   * - DR11
     - the pair's bulk is cs, and an ABBA array needs a finger count that the program
       did not give
     - LVS fails as planned
     - the pair sits in its own N-well on cs with a cs ring and its dummies on cs. The
       program sets finger counts to the layout's patterns: the pair a multiple of
       eight (four rows of 2-finger groups), the sinks, cascodes and mirror even.
     - LVS match in the full run (signoff/rinola_core.toml). doc/failures/pair-finger-multiple.rst.
   * - DR12
     - the core's configuration had no locked limits file of its own
     - the core's configuration cannot pass its lock check
     - signoff/rinola_core.limits.toml is an unchanged copy of the locked file
     - lock check of both configurations passes in the full run
   * - DR13
     - the extracted core carries one device a finger, so transients cost several times
       more
     - CI time
     - one thd run and one trim sample were timed on Magic's extraction before the
       layout key was set. The benches now simulate that extraction with its fingers
       merged back into the schematic's devices and every capacitance kept
       (layout/merged.py, ``extracted =`` in signoff/rinola.toml).
     - ``signoff sim`` at tt: thd 304 s on Magic's netlist of the first drawn core
       against 45 s merged, one trim sample 334 s against 34 s. Whole .ci/run 4 min 42 s.
       tests/test_merged.py.
   * - DR14
     - signoff's LVS is Magic and netgen only, and the specification names KLayout LVS
     - the plan's LVS fallback does not exist
     - LVS is signed off by signoff. The kit's KLayout deck runs as ``make lvs-klayout``
       outside CI.
     - ``make lvs-klayout`` on the final core: "Comparison mode: PASS (netlists match)",
       45 devices after combining fingers (doc/layout.rst).
   * - DR15
     - the stretch noise row was aimed at the input capacitance while the mirror gave
       half of the 1 Hz noise
     - misses the stretch row
     - three recorded attempts (doc/low_frequency_noise.rst). The drawn design has rppd
       source degeneration of the sinks (0.2 V) and of the mirror (0.1 V), in the
       program with the resistors' thermal noise and drop, and the program minimises the
       1 Hz flicker within 800 uA where its 0.75 uV/rtHz goal can't be met.
     - 0.5 to 150 Hz from 3.47 to 4.40 uVrms down to 2.40 to 2.87 uVrms, still above
       2 uVrms and listed open. At 1 Hz the pair now gives 53 %, the mirror 34 % and the
       sinks 5 % (tt, schematic).
   * - DR16
     - f_u had the least margin of any row, and the program read it 8.4 % high
     - least margin
     - the program's f_u constraint carries its measured error (12.00 / 10.78) so that
       the transistors give 12 MHz at ss_cold and at the crossings
     - Full run: 12.42 MHz at ss_cold against the program's 13.36. Crossings: 12.07 MHz
       at ss, 3.0 V, 85 °C, the least of nine corners.
   * - DR17
     - a 10 mV output window called a live circuit dead at the ends of the trim code, and
       the noise bench's gate did not see the operating point that .noise uses
     - a live circuit reads as dead
     - the window of DR9, and the noise bench checks its .noise operating point as well
       as the end of its start
     - thd at ss_cold on the extracted core (``signoff sim ... --at code=0,63``): THD
       −99.97 and −99.34 dBc with VOUT at 1.455 and 1.545 V before the sine. On the dead
       copy of DR6 the .noise operating point alone read live at every corner (VOUT
       1.5009, 1.5007, 1.5011 V), and the bench printed no figure because its start was
       dead.
   * - DR18
     - a supply-ramp start in unity mode stalled with 20 ns steps
     - a start the benches never make stalls the simulator
     - every supply-ramp transient runs with a 5 ns step limit, and startup also runs in
       unity mode, judged by the project's own row startup_unity
     - Full run: start-up 10.01 to 10.02 us in gain 4 and 6.03 to 7.59 us in unity mode
       at every corner, hot and cold. Crossings: at most 10.03 and 7.59 us.

The third review measured the signed-off circuit with runs that its benches did not make
(the divider's ratio over mismatch, settling, supply rejection, overload, the unity-mode
loop, the kit's MIM rule) and then read the revised plan for power-down, the sense switch
and the other leaves. "Third run" is the CI run of ``signoff run signoff/rinola.toml`` on
a clean clone of commit b0b3e79, with rinola_core extracted and bias, out_stage and
fb_divider as schematics. "Crossings" is ``make crossings`` on commit 5bb3366
(doc/crossings.rst). Figures are given at tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - DR19
     - the divider's four 2 by 13.7 um units gave a gain of 3.917 to 4.062 over 30
       mismatch samples (σ 0.83 %), so about half of all parts would miss gain_tt
     - gain rows fail on about half of all parts
     - sixteen equal rhigh bars of 11.12 by 19.49 um, twelve in R_F and four in R_G,
       sized by the program for σ(G)/G ≤ 0.15 % from the kit's r3_cmc mismatch terms
       (rsh, W and L). The program prints σ(G) beside the offset σ.
     - own row gain_mismatch, 30 fixed-seed samples at tt (static_gain bench): third run
       3.9837 to 4.0060, σ 0.14 %. The drawn divider's own row comes with its layout.
   * - DR20
     - Cc was one cap_cmim of 8,112 um², beyond the kit's MIM.g limit of 5,625 um²
     - out_stage cannot pass DRC as netlisted
     - Cc is two equal cap_cmim units of 63.685 um square (4,056 um², 6.15 pF each), top
       plates on zc, bottom plates on VOUT with 74 fF of plate parasitic as a wire load.
       The program sizes Cc as equal units and stops if a unit breaks MIM.g or 8 pF.
     - ``python3 -m sizing.compare`` in CI. openloop and thd at every corner after the
       split (third run). The drawn out_stage (two 63.685 um MIM squares on one Metal5
       bottom plate) has zero DRC errors in ``signoff run signoff/out_stage.toml`` (leaves
       run).
   * - DR21
     - the unity gate across R_F stayed in the feedback path, so unity mode read a gain
       of 1.044 to 1.047 at ss_cold and 85 °C and the trim picked up part of the input's
       rest level
     - unity mode is not unity
     - a two-way sense switch at a new fb_divider port SENSE: one gate from the tap, one
       from VOUT, in opposite phase on UNITY, each carrying only the pair's gate current.
       The openloop bench sweeps each gate's R_on over its whole range.
     - own row unity_gain (unity bench, the slope from VIP = 1.25 to 1.75 V): third run
       0.9999986, 0.9999994, 0.9999934. Largest R_on, out gate 725, 993, 517 Ω, tap gate 306, 624, 240 Ω.
   * - DR22
     - the unity-mode loop had the least margin of the design (57.2° at ff_hot) and no
       row. After the sense switch it read 55.2° at ff_hot and 53.9° at two crossings.
     - the trim mode's loop has the least margin
     - Rz = 1/gm2 + 1/(3 gm1) puts the Miller zero at three times f_u as a lead, sized at
       ff_hot and never above p2 (doc/failures/unity-margin-source.rst). The 1 kΩ source
       into the pair's input capacitance costs about 11° of this loop.
     - own row stability_unity (openloop in unity mode): third run 68.7, 73.1, 62.5°. Crossings:
       least 61.0° at ff, 3.0 V, 85 °C.
   * - DR23
     - after a 1 V step a slow tail on the bias lines held settling to ±0.24 mV at 0.59,
       0.74 and 0.44 us
     - settling set by the bias, not the loop
     - the tail came from vbp, kicked by the tail current source through cs, on a line
       that the constant-gm loop makes about three times more resistive than its diode.
       20 pF on vbn, vbnc or vbpc did not help. A 200 by 10 um PMOS gate capacitor
       (about 10 pF) on vbp removes it (doc/failures/settling-bias-tail.rst).
     - own rows settling (≤ 0.6 us) and overload_recovery (≤ 1.5 us), steps bench:
       third run 0.352, 0.533, 0.244 us and 0.550, 0.819, 0.488 us. Crossings: at most
       0.533 and 0.859 us. The 0.5 us design target is missed at ss_cold. With the core's
       schematic in place of its extraction the slower edge takes 0.452, 0.671 and
       0.248 us, so the row would be missed at ss_cold there (doc/extraction.rst). The row
       is judged on the extracted core. The schematic's excess comes from the kit model's
       estimate of the devices' overlap capacitance (pre_layout), which the extraction
       replaces. A faster loop with 20 pF on vbp reached 0.467 and 0.487 us but broke the
       program's p2 ≥ 4 f_u and was not merged (doc/failures/settling-bias-tail.rst).
       With every leaf extracted (leaves run) the slower edge takes 0.349, 0.499 and
       0.242 us, within the design target, and overload recovery 0.601, 0.809 and
       0.487 us.
   * - DR24
     - supply rejection reaches 0 dB near 4 MHz because the driver's source is on VDD
       while Cc ties X to VOUT
     - an integrator with a switching supply must know
     - PSRR at 10 kHz is an own row, and the bench prints 100 Hz to 10 MHz and writes the
       curve. Cc returned to a cascode node is a later change of architecture.
     - own row psrr (≥ 45 dB): third run 52.2, 50.6, 54.0 dB. Crossings: least 50.27 dB at ss,
       3.0 V, 85 °C.
   * - DR25
     - the specification asks for LU.b and the wide-metal spacing to be measured by a
       script of the project's own as well
     - a requirement not built, by decision
     - the script is not built. signoff's DRC runs the kit's deck, which holds both
       rules, and the project writes no check that its sign-off makes (doc/layout.rst).
     - signoff/pending keeps own_rule_check, printed by CI. The DRC log of commit 201821e
       shows LU.b, M1.e, M1.f, M2.e, M2.f and the TopMetal2 rules executed on the core.
   * - DR26
     - the datasheet gave the supply current at tt only (835 uA), while ff_hot draws
       1,099 uA
     - no maximum supply current
     - the datasheet's supply line gives the figure at every corner from a named run
     - the powerdown bench prints the supply current before PD rises at every corner:
       third run 835, 661 and 1,099 uA. The datasheet's table of every corner comes with
       its next pages.
   * - DR27
     - with VFB wired straight to the inverting input, the sense switch would have been
       shorted out and unity mode would have read 1.011 to 1.104 again
     - the sense switch shorted out as first drawn
     - SENSE is a port of fb_divider. rinola_open breaks the loop between SENSE and the
       pair's inverting input, VFB stays inside fb_divider, and both loop benches break
       there with the pair's input capacitance on the return side.
     - unity_gain at every corner (above), openloop in both modes with the gates inside
       the measured loop (third run).
   * - DR28
     - the sense gate's R_on in series with the divider's Thevenin resistance and 3 to
       4 pF of input capacitance put the feedback pole at 3.5 to 4 MHz, below f_u
     - settling misses its row, stability_gain4 near 55°
     - C_F of 754 fF cap_cmim across R_F, sized by the program at ss_cold with rhigh at
       wcs (C_F·R_F ≥ C_in·R_G, C_in counting the pair through the gate, the gates, the
       wires and the bars' substrate capacitance)
     - openloop: stability_gain4 83.0, 86.3, 79.5° in the third run (63 to 64° before C_F). settling
       as in DR23.
   * - DR29
     - with PD high VOUT rests on the divider's 40 kΩ from VREF into the load and VREF
       sources current
     - VOUT and VREF with PD high
     - the pin table and the datasheet give the levels and the VREF load. The powerdown
       bench starts its wake-up from that state.
     - own rows pd_current (≤ 1 uA) and wakeup (≤ 20 us), powerdown bench: third run
       0.14, 0.009, 14.8 nA and 3.04, 3.31, 2.69 us, VOUT 0.308, 0.235, 0.424 V and VREF current 30.8, 23.5, 42.4 uA with PD high.
       VOUT goes at most 9.6 mV beyond a rail on either PD edge. The planted fault
       startup_ungated fails pd_current.
   * - DR30
     - out_stage's suggested leaf row (a transfer driven at X) cannot see C_X, and bias's
       (vbp within 1 %) watched the wrong line
     - two leaf rows that cannot catch their faults
     - out_stage's row is the gain-4 margin with its extraction in place, and bias's
       judges the vbp and vbn branch currents within 1 % with the core and out_stage as
       load
     - own rows out_stage_margin in signoff/out_stage.toml, 82.85, 86.33 and 79.23 deg, and bias_wake in
       signoff/bias.toml, 4.42, 4.79 and 4.05 us (the slower temperature) against 5 us, every corner and both temperatures
       (leaves run)
   * - DR31
     - the current budget left out the DAC's 15 uA
     - bookkeeping
     - the budget counts the DAC, and power-down and the resized divider add no
       quiescent current
     - supply_current at tt in the third run: 835.1 uA, unchanged from the run of
       79633e4.
   * - DR34
     - once bias and fb_divider are simulated from their extractions, a fault that patches
       only their netlists leaves extraction and schematic apart, which is an error and
       not a catch
     - the three planted circuit faults stop being caught
     - no_startup and startup_ungated patch layout/bias.py and netlist/bias.spice
       together, divider_swapped_digits patches layout/divider.py and
       netlist/fb_divider.spice, each with build = "make gds extract". Each patched copy
       builds and matches in LVS. The leaf's own planted layout fault
       divider_gain_jumper_on_fb draws R_G's top jumper into the fb track.
     - faults check of signoff/rinola.toml in the leaves run: 3 of 3 caught (startup,
       pd_current and model_gain fail). divider_gain_jumper_on_fb fails LVS in
       signoff/fb_divider.toml.
   * - DR35
     - the divider's legs carry tens of ohms of wiring that a capacitance-only extraction
       hides, at −3·10⁻⁴ of gain per ohm at R_G's end
     - a false pass on gain_mismatch
     - via arrays on every head and jumper, the legs' wiring in the ratio 3 to 1, the tap
       placed where the two cancel. layout/divider.py prints R_F's leg 23.590 ohm, R_G's
       7.864 ohm, ratio 3.000, gain error −1.05·10⁻⁷, and 0.600 and 0.492 ohm from the
       out and ref ports to their bars (budgets 5 and 2 ohm). fb_divider's configuration
       extracts resistance (parasitics = "rc"), and rinola.toml simulates that RC
       extraction. The datasheet gives the gain's sensitivity to VREF's source resistance.
       The route from the VREF pin comes with the macro (signoff/pending, layout_macro).
     - own row divider_ratio on the RC extraction, 30 samples at tt: 3.9910 to 4.0128. gain_mismatch
       with every leaf extracted: 3.98196 to 4.00512 (leaves run).

Operating point against the program
-----------------------------------

The op bench (``make op``, ``signoff sim signoff/rinola.toml op --schematic`` at the
three corners on commit 3dd6a7b) prints the currents and small-signal values of the
written netlist at rest in gain 4. The program's figures come from sizing/sizes.json.

.. list-table::
   :header-rows: 1

   * - figure
     - tt program
     - tt netlist
     - ss_cold program
     - ss_cold netlist
     - ff_hot program
     - ff_hot netlist
   * - tail (uA)
     - 166.8
     - 169.9
     - 126.0
     - 126.3
     - 228.4
     - 236.4
   * - gm1 (uS)
     - 1197
     - 1219
     - 1134
     - 1103
     - 1284
     - 1356
   * - cascode branch (uA)
     - 39.3
     - 38.8
     - 29.7
     - 28.7
     - 53.8
     - 54.4
   * - driver (uA)
     - 500.0
     - 530.2
     - 414.4
     - 434.6
     - 629.3
     - 674.7
   * - gm2 (uS)
     - 5796
     - 6112
     - 5606
     - 5747
     - 6139
     - 6566
   * - output sink (uA)
     - 350.0
     - 380.1
     - 264.4
     - 284.5
     - 479.3
     - 524.6

The netlist lies within −4 and +9 % of the program. The output sink reads 8 to 9 % high
because its drain sits at 1.5 V while the vbo diode sits near 0.8 V, and the program's
mirror does not count that channel-length modulation, and the driver follows it. The
largest fit error at the optimum is 14.9 % (``python3 -m sizing.design``). The program's
ff_hot DC gain is 2.6 dB above the openloop bench's 103.8 dB. ``python3 -m sizing.compare``
prints every prediction beside the last full run's figures.
