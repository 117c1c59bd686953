Design review
=============

The plan was reviewed against the requirements before design work started. Each
finding below names a failing case worked through the plan, and the test or run that
now covers it. Figures come from the schematic (hand-written netlists with junction
areas and estimated wire loads) and name their run. "Full run" is
``signoff run signoff/rinola.toml`` on the tree of commit da156d2.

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
     - THD budgeted per mechanism. The first stage's gm moves 0.06 to 0.24 % over the
       ±0.25 V common mode (long 2 um tail). The thd deck sets reltol 1e-6 and a
       10 ns step limit. The model's structure is still to come.
     - thd prints HD2 and HD3 apart. Full run: THD −99.59, −98.29, −98.77 dBc at tt,
       ss_cold, ff_hot. Rerun of a copy with a 5 ns step limit and reltol 1e-7
       (``signoff sim``, twice the time points): THD −99.59, −98.29, −98.77 dBc, so the
       figure moves by less than 0.01 dB. HD2 −99.99, −98.85, −99.08 dBc and HD3
       −110.39, −107.61, −110.91 dBc in that rerun.
       The FFT reads a synthetic −110 dBc HD2 within 1 dB (tests/test_thd.py).
       model_thd with the common-mode term off and on is not run (no model yet).
   * - DR2
     - VREF's source impedance enters the gain, 1 + R_F/(R_G + Z_ref)
     - likely to miss gain_tt, gain
     - VREF must come from ≤ 10 Ω. Every bench drives it through 10 Ω (parameter
       rvref of benches/dut.spice).
     - ``signoff sim signoff/rinola.toml thd --corner tt --at rvref=0.001,10,67,1000``:
       gain 4.0000, 3.9969, 3.9796, 3.7223 and THD −99.58, −99.59, −99.69, −101.17 dBc.
       At 67 Ω the gain leaves the gain_tt window, as the review predicted.
   * - DR3
     - the slack form of the driver's current sum lets the program return a starved
       sink and a driver far from its planned current
     - likely to miss phase_margin
     - the driver current is the variable and the sink is tied to it on a grid of the
       load share. design.py fails when any node's current sum is off by more than 1 %.
     - tests/test_design.py (closed-form common-source stage, which the slack form gets
       wrong, and a doctored solution that fails the check). Operating point of the
       written netlist (op bench) against the program, see below.
   * - DR4
     - f_u low at ss_cold, p2 close to f_u at ff_hot, Rz = 1/gm2, the gate's resistance
       lowering the unity-mode loop gain
     - risk to ugf, phase_margin
     - constraints at all three corners with one set of sizes: f_u ≥ 12 MHz at ss_cold,
       p2 ≥ 4 f_u at ff_hot, the zero on p2 where gm2 Rz is lowest, the fold and mirror
       poles ≥ 5 and 8 f_u, gate ≤ 1 kΩ at ss_cold over 0.5 to 2.5 V
     - openloop, full run: f_u 11.07 / 13.41 / 16.38 MHz, margin 79.4 / 76.6 / 73.2°,
       gain-4 margin 67.6 / 68.1 / 68.9° and gate on-resistance 641 / 640 / 517 Ω at
       ss_cold / tt / ff_hot. The ff crossing at 3.0 V and 85 °C is not run yet.
   * - DR5
     - a six-step search can end a full step from zero, and a unit current taken from
       the bias makes the correction drift with temperature
     - risk to row 5
     - the search keeps the nearer of two bracketing codes. The program binds σ before
       trim (0.36 mV predicted).
     - trim bench, full run, 30 samples: σ before trim 0.491 mV, trimmed offsets within
       −0.235 to +0.225 mV cold and −0.365 to +0.326 mV hot. The trimmed offset moves by
       −0.064 of the correction at −20 °C and +0.094 of it at 85 °C. Per sample: the
       trim samples table. The unity-mode operating point for one LSB at −20, 27 and
       85 °C was not run apart from the trim bench.
   * - DR6
     - with the bias in its zero-current state, supply and noise still pass
     - false pass on supply_current and noise
     - every judged figure is printed only when a start from a 10 us supply ramp ends
       with VOUT within 10 mV of 1.5 V and the tail within half of its 166 uA design
       value (83 to 249 uA)
     - fault no_startup (tests/faults/no_startup.patch): startup fails at every corner
       (full run, faults check). On a copy with the patch, ``signoff sim`` at tt read
       100 us for startup (the end of its run) and printed no figure for supply, noise or
       openloop. Before the fix, noise and openloop passed on such a copy of the
       hand-sized first cut.
   * - DR7
     - the flicker at 1 Hz misses the 0.5 to 150 Hz stretch row, and a larger pair adds a
       feedback pole in gain 4
     - misses the stretch row, risk to stability_gain4
     - the flicker goal is in the program, which finds it infeasible within 4 pF of input
       capacitance and solves without it. The gain-4 margin is measured on the real loop.
     - noise, full run: 17.26 to 17.96 nV/rtHz at 10 kHz, 1.69 to 2.15 uV/rtHz at
       1 Hz, 3.57 to 4.54 uVrms from 0.5 to 150 Hz (stretch row missed, listed open).
       Each device's share is printed by the noise bench (divider and folding sinks lead).
   * - DR8
     - no per-run cost for the longest benches, and the DAC counted twice in the budget
     - bookkeeping
     - sinks sized for pair, branch and half the DAC (the program's fold current sum).
       Run times recorded here.
     - ``signoff sim`` at tt: one thd run 77 s. One trim sample (11 transients) about
       47 s, two samples in parallel taking 50 s. Full run: 3 min 32 s on 8 cores,
       spec 199 s and faults 12 s.

Operating point against the program
-----------------------------------

The op bench (``signoff sim signoff/rinola.toml op``) prints the currents and small-signal
values of the written netlist at rest in gain 4. The program's figures come from
sizing/sizes.json.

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
     - 166.3
     - 169.5
     - 125.6
     - 125.9
     - 227.8
     - 235.7
   * - gm1 (uS)
     - 1195
     - 1218
     - 1131
     - 1101
     - 1283
     - 1356
   * - cascode branch (uA)
     - 16.0
     - 17.3
     - 12.1
     - 12.3
     - 21.9
     - 25.1
   * - driver (uA)
     - 413.8
     - 437.0
     - 349.3
     - 364.9
     - 511.3
     - 545.8
   * - gm2 (uS)
     - 5402
     - 5661
     - 5342
     - 5400
     - 5538
     - 6001
   * - output sink (uA)
     - 263.8
     - 286.9
     - 199.3
     - 214.8
     - 361.3
     - 395.7

The netlist runs 1 to 9 % above the program. The output sink reads 8.7 % high at tt
because its drain sits at 1.5 V while the vbo diode sits at 0.81 V, and the program's
mirror does not count that channel-length modulation. The largest fit error at the
optimum is 26 % (python3 -m sizing.design), so every figure lies within it. The
program's ff_hot DC gain is 10 dB above the openloop bench's 100.1 dB, because the
cascode's output-conductance fit stops at 2.0 V of drain voltage.
