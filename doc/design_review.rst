Design review
=============

The plan was reviewed against the requirements before design work started, and again
before the core was drawn. Each finding below names a failing case worked through the
plan, and the test or run that now covers it. "Full run" is the CI run of
``signoff run signoff/rinola.toml`` and ``signoff run signoff/rinola_core.toml`` on a clean
clone of commit 3dd6a7b, with rinola_core simulated from its merged extraction and the
other blocks from their schematics. Figures are given at tt, ss_cold and ff_hot in that
order.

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
       0.14, printed, not judged).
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
       DR16), p2 ≥ 4 f_u at ff_hot, the zero on p2 where gm2 Rz is lowest, the fold pole
       ≥ 5 f_u and the mirror's pole-zero doublet ≥ 4 f_u, gate ≤ 1 kΩ at ss_cold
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
       fault in every ``signoff run``.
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
