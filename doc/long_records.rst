Long records on the model
=========================

Records too long for transistors run on the Verilog-A model (model/rinola.va, module
rinola_va, compiled by ``make model``) in the fixture of the transistor benches: the SAR
load of 10 kOhm in parallel with 10 pF on VOUT, the 1.5 V reference through 10 Ohm
(benches/fixture.spice) and the signal through 1 kOhm, with the trim and UNITY pins driven
from the supply by benches/pins.spice. Two make targets produce them outside CI. Each
target runs the benches that feed it, simulates the model, prints its figures to the make
log and keeps the same lines in its run folder under build/records/.

.. list-table::
   :header-rows: 1

   * - target
     - runs
     - run folder
     - time (8 shared cores)
   * - ``make spectra``
     - model bench at tt, ss_cold and ff_hot, noise bench at the same corners,
       12 model transients
     - build/records/spectra
     - 5 min 50 s
   * - ``make trim-stats``
     - model bench at tt, mismatch bench with 30 samples at tt,
       1841 model operating points
     - build/records/trim
     - 6 min 43 s

The model bench fits the model at its corner and writes model_params.json in its run
folder. The spectra take every parameter from that file. The trim statistics replace its
offset terms (vos0, vos_tc, lsb, lsb_tc and code0) with those of mismatch samples.

Spectra
-------

``make spectra`` drives the model with a 0.25 V sine about the reference, so the output
swings 2 Vpp in gain 4, at trim code 32. Each record holds 65536 points over a prime number
of periods, so the sampling is coherent and no window is applied. The simulator's time step
is held to at most the sample interval, and measure/thd.py resamples its output onto the uniform
grid by quadratic interpolation. The first 10 ms of each transient are discarded.

.. list-table::
   :header-rows: 1

   * - tone
     - periods
     - sample rate
     - bin
     - record
   * - 100 Hz
     - 31
     - 211.41 kHz
     - 3.226 Hz
     - 0.31 s
   * - 1 kHz
     - 331
     - 197.99 kHz
     - 3.021 Hz
     - 0.331 s

Every corner and tone gives two records:

* The model record holds the model alone. ngspice's devices are silent in transient, so its
  floor is numerical (time step, tolerances and resampling), not the amplifier's.
* The noise record adds the amplifier's own input-referred noise through a voltage source
  in series with the sine. Its density w^2 + k/f^a meets the noise bench's three figures at
  that corner exactly: en_1hz_nv at 1 Hz, en_10k_nv at 10 kHz and en_lf_uvrms from 0.5 to
  150 Hz. The fitted a is 1.14 at every corner, so the flicker density falls as f^-0.57
  in V/rtHz. A slope of exactly 1/f through the two densities alone would leave only 3 to
  7 nV/rtHz of white noise and overstate the 0.5 to 150 Hz figure by about 15 %.

The noise source is a piecewise-linear source whose corners are the record's own sample
times. It holds a sequence drawn by numpy with a fixed seed (20 to 22 at 100 Hz, 30 to 32
at 1 kHz) and shaped to that density bin by bin. ngspice's trnoise source could not be used, because it
can't be seeded here: two runs of one deck with ``set rndseed=7``, and two with
``.options seed=7``, gave different samples. The sequence repeats over the record, so its
noise does not leak between bins either.

.. list-table:: Input noise of the noise records
   :header-rows: 1

   * - corner
     - en_10k_nv
     - en_1hz_nv
     - en_lf_uvrms
     - white w (nV/rtHz)
     - flicker falls as f^-x, x
   * - tt
     - 14.59
     - 1250.4
     - 2.599
     - 13.08
     - 0.572
   * - ss_cold
     - 14.97
     - 1153.1
     - 2.398
     - 13.73
     - 0.572
   * - ff_hot
     - 14.18
     - 1379.1
     - 2.866
     - 12.25
     - 0.571

The figures are defined as follows. All are relative to the fundamental's power (dBc).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - THD
     - harmonics 2 to 10, the set of measure/thd.py, summed in power
   * - SFDR
     - the fundamental over the largest other bin from bin 1 to Nyquist, harmonic or noise
   * - floor
     - every bin from bin 1 to Nyquist except the fundamental and harmonics 2 to 10,
       summed in power, so integrated over the whole Nyquist band
   * - floor per bin
     - the integrated floor over the number of those bins (a mean, not a median)
   * - noise
     - the integrated floor in uVrms at the output

Results of ``make spectra`` at commit b0b3e79, 2026-12-25 19:16 UTC (run folder
build/records/spectra). The fundamental is 0.9992 V at tt, 0.9994 V at ss_cold and
0.9988 V at ff_hot.

.. list-table:: 100 Hz
   :header-rows: 1

   * - corner
     - record
     - THD (dBc)
     - SFDR (dB)
     - largest spur (Hz)
     - floor per bin (dBc)
     - floor (dBc)
     - noise (uVrms)
   * - tt
     - model
     - -119.7
     - 119.7
     - 200 (HD2)
     - -182.2
     - -137.0
     - 0.10
   * - ss_cold
     - model
     - -121.0
     - 121.1
     - 200 (HD2)
     - -182.8
     - -137.6
     - 0.09
   * - ff_hot
     - model
     - -106.0
     - 106.1
     - 200 (HD2)
     - -182.5
     - -137.4
     - 0.10
   * - tt
     - noise
     - -118.4
     - 102.5
     - 3.2
     - -136.1
     - -90.9
     - 20.11
   * - ss_cold
     - noise
     - -116.5
     - 102.7
     - 3.2
     - -135.8
     - -90.7
     - 20.66
   * - ff_hot
     - noise
     - -106.1
     - 101.8
     - 3.2
     - -136.0
     - -90.8
     - 20.30

.. list-table:: 1 kHz
   :header-rows: 1

   * - corner
     - record
     - THD (dBc)
     - SFDR (dB)
     - largest spur (Hz)
     - floor per bin (dBc)
     - floor (dBc)
     - noise (uVrms)
   * - tt
     - model
     - -116.7
     - 117.0
     - 2000 (HD2)
     - -163.8
     - -118.6
     - 0.83
   * - ss_cold
     - model
     - -116.0
     - 116.5
     - 2000 (HD2)
     - -163.4
     - -118.3
     - 0.86
   * - ff_hot
     - model
     - -105.9
     - 106.0
     - 2000 (HD2)
     - -162.3
     - -117.1
     - 0.98
   * - tt
     - noise
     - -115.9
     - 107.1
     - 15.1
     - -136.5
     - -91.3
     - 19.19
   * - ss_cold
     - noise
     - -114.9
     - 107.1
     - 3.0
     - -136.4
     - -91.3
     - 19.27
   * - ff_hot
     - noise
     - -105.7
     - 104.8
     - 3.0
     - -136.4
     - -91.2
     - 19.45

In the model records the second harmonic sets both THD and SFDR at every corner. At ff_hot
it is 10 to 15 dB higher than at the other corners, and only 6 dB below its 10 kHz figure
(−100.2 dBc), because there the first stage's output conductance bends with X
(doc/model.rst). The error current it makes must be matched by the first stage at any
frequency, while the output stage's share falls with frequency along the Miller loop. Per bin
the numerical floor lies 45 dB or more below it, but summed over the Nyquist band it
reaches -117 to -119 dBc at 1 kHz, where the record has ten times as many periods. In the noise
records the largest spur is a flicker-noise bin within a few hertz of DC, and the THD
figure includes the noise that falls in the harmonic bins. The output noise integrated to
Nyquist, about 20 uVrms, is 5 uVrms at the input.

The model bench in the same run compares the model with the transistors at 10 kHz
(THD in dBc, model against transistors): -99.65 against -99.71 at tt, -97.55 against
-97.35 at ss_cold and -100.22 against -100.19 at ff_hot. Its largest relative fit error
is that of the sense switch's output gate (ron_out, 48 % at tt and 49 % at ss_cold), whose
cubic misses the on-resistance's peak. That gate carries only the inverting input's
charge in unity mode, and the records run in gain 4. At ff_hot the largest is 8.1 % (p3).
The transistors' THD at 100 Hz and 1 kHz was not simulated, so the model's ff_hot figures
there rest on the block fits and the 10 kHz agreement alone.

.. figure:: plots/spectra_100hz.png

   Spectra at 100 Hz, power per bin relative to the fundamental, from the run above.

.. figure:: plots/spectra_1khz.png

   Spectra at 1 kHz, power per bin relative to the fundamental, from the run above.

Trim statistics
---------------

``make trim-stats`` measures the offset terms on transistors and then trims 200 samples
of the model with the tester's six-step search (tester.trim.search).

The mismatch bench (tester/mismatch.py, bench ``mismatch``) reads one sample's unity-gain
offset at codes 0, 32 and 63 at -20, 27 and 85 C on the trim bench's deck and liveness
checks. The code-32 reading at 27 C is taken twice and must repeat within 1 uV, so a sample
costs ten transients. The target runs it on 30 samples at tt on the extracted core. Because
signoff seeds sample N alike in every bench, these are the trim bench's samples.

Each sample's terms are fitted as follows. The offset at code 32 and 27 C is kept exactly.
The lsb is the slope between codes 0 and 63, and both it and the code-32 offset drift on
least-squares lines through their 27 C values. code0, the code at which the DAC adds
nothing, is the one code for all samples at which the mean offset at 27 C is zero, so the
intrinsic offset is taken to average to zero and any systematic offset is folded into
code0. As a check, the code at which the mean drift is zero is printed beside it. The
model's own unity-gain offset with its offset terms at zero is read once and taken off
vos0.

The 200 model samples draw vos0 and vos_tc from a joint normal with the 30 samples' mean
and covariance, and lsb and lsb_tc as the pair of one sample picked at random (numpy seed
7). All other parameters are the model bench's at tt. Each sample is trimmed at 27 C in
unity gain, one operating point per step, and the final code is read at -20 and 85 C. The
same search also runs on the model with each of the 30 transistor samples' own terms, for a
sample-by-sample comparison with the trim bench.

Results of ``make trim-stats`` at commit b0b3e79, 2026-12-25 19:38 UTC (run folder
build/records/trim). The tree carried uncommitted changes to documents and their table
generators only. The log lists every sample's nine readings. The 30 transistor samples
give the following terms.

.. list-table::
   :header-rows: 1

   * - term
     - mean
     - sigma
     - range
   * - untrimmed offset, code 32 at 27 C (mV)
     - +0.182
     - 0.489
     - -0.890 to +1.241
   * - lsb at 27 C (uV per code)
     - 423.1
     - 3.5
     - 415.6 to 431.4
   * - lsb_tc (ppm/K)
     - 2904
     - 24
     - 2841 to 2951
   * - drift of the untrimmed offset (uV/K)
     - +0.61
     - 1.16
     - -1.66 to +3.25
   * - vos0 at code0 (mV)
     - 0.000
     - 0.489
     - -1.070 to +1.058
   * - vos_tc at code0 (uV/K)
     - +0.08
     - 1.16
     - -2.19 to +2.72
   * - bow of code 32 off the line through codes 0 and 63 (uV)
     - -12
     - 60
     - -169 to +87

code0 is 31.569, and the mean drift is zero at code 31.506. vos0 and vos_tc correlate by
+0.75. The code-32 offset departs from its drift line by at most 8.5 uV. The model
bench's own fit at tt, from a code sweep of the nominal circuit, gives an lsb of 423.6 uV
and a code0 of 31.490, and the model's own unity-gain offset is +0.001 uV.

.. list-table:: Trimmed offset
   :header-rows: 1

   * - samples
     - untrimmed sigma (mV)
     - codes
     - at -20 C: mean, sigma, range (mV)
     - at 85 C: mean, sigma, range (mV)
     - worst (mV)
     - within 0.4 mV
     - within 1.5 mV
   * - model, 200 drawn
     - 0.450
     - 29 to 35
     - +0.003, 0.114, -0.233 to +0.222
     - +0.011, 0.158, -0.296 to +0.319
     - 0.319 (sample 183, 85 C)
     - 100 %
     - 100 %
   * - model, the 30 transistor samples' own terms
     - 0.489
     - 29 to 34
     - +0.007, 0.116, -0.161 to +0.226
     - +0.019, 0.138, -0.212 to +0.352
     - 0.352 (sample 19, 85 C)
     - 100 %
     - 100 %
   * - transistors, trim bench
     - 0.489
     - 29 to 34
     - -0.019, 0.123, -0.180 to +0.237
     - -0.025, 0.151, -0.299 to +0.334
     - 0.334 (sample 19, 85 C)
     - 100 %
     - 100 %

The transistor row is read by the target from doc/trim_samples.rst, the trim bench's
table from ``signoff run`` in .ci/run on a clean clone of commit b0b3e79, and was not
rerun. Its untrimmed offsets differ from this run's mismatch bench by at most 0.50 uV, so
the samples are the same. On the samples' own terms the model lands on the trim bench's
code in 26 of 30 samples. Its trimmed offsets at -20 and 85 C lie within 0.419 mV of the
trim bench's.

.. figure:: plots/trim_offset.png

   Trimmed offset of the 200 model samples at -20 and 85 C, from the run above. The
   dotted lines mark 0.4 mV and the dashed lines the specification's 1.5 mV limit.

Limits of the model
-------------------

The model's trim DAC is one straight line in code. The transistors' binary-weighted DAC
steps at its major carry (code 31 to 32) by an amount that differs from sample to sample,
which the bow figure above reflects. The model is exact at code 32 and 27 C, but a model
sample trimmed to another code can sit about 0.2 mV from its transistor sample, and the
search can end one code apart, as the comparison with the trim bench shows. The model's
trimmed spread is therefore an estimate to about that accuracy, well inside the
specification's 1.5 mV.

The model records of the spectra carry no noise of any kind, and the noise records carry
noise only as a source at the input, with the density of the noise bench. Noise of the
reference, of the supply and of the SAR input is in neither record.

Failures
--------

The first ``make spectra`` (commit 4298b04, 2026-12-25 14:45 UTC) stopped in the model
bench at ss_cold, where the first-stage block deck found no operating point (trouble with
node vbp, timestep too small). The model bench was changed to hold the bias at its live
resting values in its block decks, and the recorded run above includes that change. A run
of both targets at commit caf7978, before the first stage's output conductance became a
polynomial in the model, gave the same trim statistics and the same spectra at tt and
ss_cold within 0.9 dB, but THD 8 dB lower at ff_hot (−114.3 dBc at 100 Hz), which the
10 kHz comparison then missed by 1.5 dB.
