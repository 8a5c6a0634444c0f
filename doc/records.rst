Records outside CI
==================

These runs are too long for CI. Each is a make target.

Mismatch, 32 samples
--------------------

``make mismatch32`` runs the channel, trim and INL benches at typ over 32
fixed-seed mismatch samples (``signoff sim signoff/herlume.toml channel trim
inl --corner typ --samples 32``). The run below is from commit "Halve the length of the sink's copy of the loop's output device, so its gate loads vint a quarter as much, and run the steps bench at reltol 1e-4", with the core, feedback array, reset chain, reset bias and bias
extracted and the leakage loop from its schematic, as in
``signoff/herlume.toml``. It took 10.6 min on 8 cores, part of it beside
another run, and no operating point in it needed ngspice's transient
fallback.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Sigma
   * - Baseline
     - 0.30 to 0.40 V
     - 0.333 V (sample 31)
     - 0.395 V (sample 6)
     - 12.0 mV
   * - V(in) - vref
     - 50 mV or more
     - 60.2 mV (sample 29)
     - 98.5 mV (sample 31)
     - 8.2 mV
   * - Gain at code 8 before trim
     - reported
     - 7.90 mV/fC
     - 7.98 mV/fC
     - 0.27% of the mean
   * - Gain error after trim
     - 2% or less
     - 0.27% (sample 17)
     - 0.77% (sample 11)
     - 0.14%
   * - Code chosen
     -
     - 7
     - 8
     -
   * - INL, code 0, 2 to 30 fC
     - 1% or less
     - 0.03% (sample 7)
     - 0.11% (sample 24)
     - 0.02%

Every sample meets the baseline, trim and INL rows. The baseline's sigma of
12.0 mV is still above the 8 mV that the plan allows for every error besides
rppd, and most of it is the offset of the leakage loop's OTA. It stands in
``signoff/pending`` under ``baseline_spread``. The previous run (commit
"Keep the upper clamp of the leakage loop off at rest on slow cold silicon
with best-case passives, by a series device whose threshold follows a
replica of in"), with the held-off bleed on ``in`` in place of the sink,
gave the same extremes in the same samples with a sigma of 11.8 mV.

Crossings
---------

``make crossings`` runs the channel, rise, trim, steps, leak, fall, start-up
and reset benches at the six corners of ``benches/crossings.toml``. The MOS
corner, supply, temperature and passive corner of each are in that file
(ff, ss: MOS corner; bcs, wcs: resistors and capacitors together).
``make crossing-NAME`` runs one of them. The run below is from commit
"Halve the length of the sink's copy of the loop's output device, so its gate loads vint a quarter as much, and run the steps bench at reltol 1e-4", with the core, feedback array, reset chain, reset bias and bias
extracted and the leakage loop from its schematic, as in
``signoff/herlume.toml``. It took 3.4 min on 8 cores, and no operating
point in it needed ngspice's transient fallback. "not settled" means the output
was still more than 20 mV from its level before the step at the end of the
5 ms window, so the bench gave no figure, and "out off vref" that the steps
bench refused an operating point with ``out`` more than 20 mV from ``vref``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 8 (mV/fC)
     - Baseline (V)
     - V(in) - vref (mV)
     - Rise (ns)
     - Trim code, error
     - Largest step (%)
     - Leak step recovery (ms)
     - Fall recovery (ms)
     - Start-up (ms), final error (mV)
     - Reset return 2 / 30 fC (%)
   * - ff, 85 C, 1.08 V, bcs
     - 8.35
     - 0.329
     - **26.0**
     - 5.03
     - 11, 0.26%
     - 1.72
     - 0.96
     - 3.18
     - 3.25, **11.0**
     - 0.016 / 0.017
   * - ff, 85 C, 1.08 V, wcs
     - 7.15
     - 0.398
     - **-46.3**
     - 4.38
     - 1, 0.12%
     - 1.77
     - 1.47
     - 3.89
     - 3.70, **6.6**
     - 0.023 / 0.023
   * - ss, 27 C, 1.08 V, bcs
     - 8.69
     - **0.293**
     - 191.8
     - 5.06
     - 14, 0.66%
     - 1.84
     - 1.65
     - 1.10
     - 4.37, **8.1**
     - 0.551 / 0.830
   * - ss, 85 C, 1.08 V, bcs
     - 8.53
     - 0.304
     - 155.7
     - 5.49
     - 12, 0.50%
     - 1.76
     - 1.66
     - 1.35
     - 3.70, 4.8
     - 0.178 / 0.145
   * - ff, 27 C, 1.32 V, wcs
     - 7.30
     - **0.430**
     - **-45.2**
     - 3.73
     - 2, 0.80%
     - 1.83
     - 1.14
     - 4.04
     - 3.93, 3.1
     - 0.037 / 0.026
   * - ff, -40 C, 1.32 V, wcs
     - 7.30
     - **0.411**
     - **1.5**
     - 3.38
     - 2, 0.80%
     - 1.85
     - 0.90
     - 4.73
     - 3.89, **11.2**
     - 0.008 / 0.021

Bold figures miss a limit of the specification or of the project's own rows.
The misses are listed in ``signoff/pending`` under ``crossings``. Against
the previous run (commit "Keep the upper clamp of the leakage loop off at
rest on slow cold silicon with best-case passives, by a series device whose
threshold follows a replica of in"), the loop now sinks from ``in`` where
V(in) is near or below ``vref``, through a sink that a copy of its output
device steers, in place of a held-off NMOS bleed. Both leakage steps now
settle within 5 ms at all six crossings, and the steps bench finds ``out``
on ``vref`` at all six. The steps bench now runs at ``reltol`` of 1e-4,
because at 1e-3 the operating point of code 7 at ss, 27 C, 1.08 V, bcs fell
to a transient operating point with this design. With ``out`` held on
``vref``, the baseline at 27 C, 1.32 V with worst-case passives is 0.430 V,
which is ``vref`` there (0.385 V before, with ``out`` 45 mV below ``vref``).
The start-up level is 3.1 to 11.2 mV off ``vref`` (5.5 to 48.2 mV before).
At fast MOS, 85 C, 1.08 V, bcs it is 11.0 mV instead of 5.5 mV, because the
fixed preset current (18.6 nA there) now lies further above the standing
current of the output device (5.3 nA, 14.8 nA while the bleed sank 10.6 nA),
and the loop removes the difference slowly (the output device's current from
a copy of the start-up deck that saves it, and an operating-point deck, both
in a development run folder). The rise at the slowest crossing is 5.49 ns.
It was 5.26 ns before the OTA's input pair was widened, which loads ``out``.
The earlier run (commit "Feed the help mirror diodes of the leakage loop in
the dead band, so the extracted channel finds its operating point by .op",
core and loop from their schematics) had rises of 6.07 to 6.83 ns at the
three slowest crossings, before the low-pass resistor on ``out`` was
segmented.

Two earlier runs on the extracted core differed: with 2.5 pF
on ``vgr`` the steps bench read 2.09 and 2.36% at two fast-MOS crossings,
because the chain with its gates held acts as a distributed line, and with
the narrower span of 1.49 um units the fast, hot, low-supply crossing with
worst-case passives trimmed at code 0.

Channel on the extracted core
-----------------------------

``make extracted`` runs every channel bench at the four corners, and the
mismatch rows over 8 fixed-seed samples at typ, on Magic's own netlist of the
core, finger by finger (``signoff sim signoff/herlume.toml ... -D
core_netlist=``), where ``signoff run`` takes the netlist with its parallel
fingers merged. The run below is older than the merge. It was made on commit
"Feed the help mirror diodes of the leakage loop in the dead band, so the
extracted channel finds its operating point by .op", when ``signoff run``
still simulated the core's schematic and this target set the core's layout
(``-D core_layout=build/layout/csa_core.gds``). It took 11.7 min on 8 cores
(88 CPU-minutes). Every bench found its operating point by ``.op``, with no
transient fallback. The target has not been run since the merge, the
redrawn array and the re-centred bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Gain at code 8 (mV/fC)
     - 6.8 to 9.2
     - 7.61
     - 6.99
     - 7.16
     - 8.20
   * - Baseline (V)
     - 0.30 to 0.40
     - 0.361
     - 0.376
     - 0.343
     - 0.343
   * - V(in) - vref (mV)
     - 50 or more
     - 77.0
     - 86.3
     - 169.0
     - 76.6
   * - Rise time (ns)
     - 6 or less
     - 5.30
     - 5.82
     - 4.98
     - 4.83
   * - ENC (e-)
     - 350 or less
     - 277
     - 258
     - 247
     - 295
   * - Gain error after trim (%)
     - 2 or less
     - 0.35
     - 0.14
     - 0.49
     - 0.59
   * - INL (%)
     - 1 or less
     - 0.15
     - 0.72
     - 0.56
     - 0.28
   * - Phase margin, code 0 / 15 (deg)
     - 55 or more
     - 91.0 / 88.9
     - 91.1 / 88.8
     - 90.6 / 88.6
     - 91.6 / 89.7
   * - Start-up settling (ms) / level (mV)
     - 5 / 5
     - 0.08 / 0.15
     - 1.14 / 3.31
     - 3.97 / **7.42**
     - 0.42 / 0.07
   * - Leakage step: shift (mV) / overshoot (%) / recovery (ms)
     - 20 / 20 / 5
     - 0.016 / 0.0 / 1.38
     - 0.056 / 0.0 / 2.91
     - 0.009 / 3.1 / 2.68
     - 0.009 / 7.1 / 0.57
   * - Recovery after the falling step (ms)
     - 5 or less
     - 2.96
     - 2.22
     - 2.35
     - 1.93
   * - Undershoot after 30 fC on 1 uA (mV)
     - 5 or less
     - **8.94**
     - **7.05**
     - **20.2**
     - **11.3**
   * - Pulse shape on 1 uA (%)
     - 2 or less
     - **3.39**
     - **4.31**
     - **4.61**
     - **2.90**
   * - Largest trim step (%)
     - below 2
     - **2.15**
     - **2.16**
     - **2.30**
     - **2.05**
   * - Return after 2 fC / 30 fC (%)
     - 1 or less
     - 0.008 / 0.006
     - 0.61 / 0.90
     - 0.93 / 0.22
     - 0.05 / 0.02
   * - Burst baseline (mV)
     - 15 or less
     - 2.28
     - 3.49
     - 2.58
     - 1.83

The power at typ is 2.48 mW. Over the mismatch samples the baseline is 0.352
to 0.378 V and the trimmed gain error 0.50% or less. Every row meets or
misses as on the schematic core. The pulse shape is the row that moves most,
from 2.2 to 3.2% on the schematic core to 2.9 to 4.6%, and the undershoot
after a 30 fC pulse rises by 0.6 to 1.0 mV.

Model records
-------------

These records run the Verilog-A channel model (``model/herlume.va``), not the
transistors. ``make model-parameters`` first runs the model bench at the four
corners (``signoff sim signoff/herlume.toml model``), which fits the model's
parameters to transistor runs of the channel at each corner, with the
feedback array, reset chain, reset bias and bias extracted and the core and
the leakage loop from their schematics. ``make model-linearity``,
``make model-trains`` and ``make model-step`` then run
``python3 -m herlume.records`` on those parameters and leave a table for
each corner under ``build/records/``. The figures below are from commit "Add
make targets for the model records, an ENC sweep against leakage, the
datasheet plot script, and design notes on the model's fits". The three
targets took 66 s on 8 cores, nearly all of it the model bench.

The model bench itself gave these parameters. Its rise time agrees with the
transistors' within 1.3%.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Rise time, transistors, code 0 / 15 (ns)
     - 5.25 / 4.88
     - 5.73 / 5.38
     - 4.92 / 4.49
     - 4.78 / 4.46
   * - Rise time, model, code 0 / 15 (ns)
     - 5.25 / 4.90
     - 5.69 / 5.35
     - 4.86 / 4.47
     - 4.78 / 4.49
   * - Rise time error, worse code (%)
     - 0.45
     - 0.79
     - 1.26
     - 0.57
   * - Integrator gain 1/Cf, code 0 / 15 (mV/fC)
     - 9.13 / 6.90
     - 8.32 / 6.32
     - 8.54 / 6.43
     - 9.91 / 7.51
   * - Reset time constant at code 0 (us)
     - 0.59
     - 0.89
     - 0.72
     - 0.36
   * - Loop crossover at rest / at 1 uA (Hz)
     - 50 / 1052
     - 24 / 637
     - 46 / 741
     - 143 / 2301
   * - Loop range (uA)
     - 3.65
     - 2.54
     - 2.50
     - 5.12
   * - Help slew up / down (uA/ms)
     - 1.30 / 2.98
     - 0.59 / 1.35
     - 0.54 / 0.54
     - 3.57 / 5.07
   * - Upper / lower clamp at 1 uA (V)
     - 0.758 / 0.090
     - 0.811 / 0.077
     - 0.669 / 0.046
     - 0.701 / 0.109

Linearity from 1 to 60 fC at every code (``make model-linearity``): one
pulse every 10 us, least-squares INL as the ``inl`` bench takes it. Over the
signal range of 2 to 30 fC the model's INL is 0.19% or less at typ and
slow_hot and 0.36% or less at slow_cold and fast_cold, at code 0 (the
transistors' ``inl`` row gives 0.15, 0.68, 0.57 and 0.29% there). From 1 to
60 fC it grows to 2.0 to 9.3%, because above about 35 fC the output reaches
the upper clamp, which carries 1 uA at 0.67 to 0.81 V and takes the signal
current. The peak at 60 fC is 354 to 465 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 20 fC, code 0 / 8 / 15 (mV/fC)
     - INL 2 to 30 fC, code 0 / 15 (%)
     - INL 1 to 60 fC, code 0 / 15 (%)
   * - typ
     - 8.94 / 7.65 / 6.79
     - 0.12 / 0.02
     - 6.05 / 2.04
   * - slow_hot
     - 8.19 / 7.03 / 6.25
     - 0.05 / 0.01
     - 3.17 / 0.69
   * - slow_cold
     - 8.40 / 7.17 / 6.36
     - 0.36 / 0.05
     - 8.26 / 3.54
   * - fast_cold
     - 9.61 / 8.25 / 7.34
     - 0.35 / 0.02
     - 9.27 / 4.59

Pulse trains (``make model-trains``): 20 pulses of 20 fC, 2 us apart, at
code 8, on a quiet pixel and on one with 1 uA of leakage. With no leakage
the last pulse stands 0.2 to 21 mV higher than the first, because each pulse
comes only 1.9 to 4.8 reset time constants after the one before. On 1 uA the
loop runs at its 1 uA crossover and integrates the train, so the last pulse
stands 8.7 to 13.4 mV lower than on the quiet pixel, and the baseline is 8.8
to 10.6 mV low 25 us after the train, against 0.4 to 1.2 mV with no leakage.

.. list-table::
   :header-rows: 1

   * - Corner
     - First / last pulse, no leakage (mV)
     - First / last pulse, 1 uA (mV)
     - Baseline 25 us after, no leakage / 1 uA (mV)
   * - typ
     - 153.0 / 160.5
     - 153.0 / 149.9
     - -0.6 / -9.9
   * - slow_hot
     - 140.5 / 161.4
     - 140.5 / 152.5
     - -0.4 / -8.8
   * - slow_cold
     - 143.5 / 157.0
     - 143.5 / 148.3
     - -0.7 / -9.1
   * - fast_cold
     - 165.0 / 165.2
     - 165.0 / 151.8
     - -1.2 / -10.6

Leakage step over 20 ms (``make model-step``): 0 to 1 uA at 1 ms and back to
zero at 11 ms, code 8. The model recovers from the rising step faster than
the transistors and from the falling step slower, because its help slews at
one mean rate and its linear loop at the standing current is slower than the
transistors' last approach to the baseline. At slow_hot the falling step is
still 15.5 mV low at the end of its 10 ms window. The transistor figures are
the ``leak`` and ``fall`` rows of ``signoff run signoff/herlume.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising step: excursion (mV), back within 20 mV (ms), transistors (ms)
     - Falling step: excursion (mV), back within 20 mV (ms), transistors (ms)
   * - typ
     - 395, 0.81, 1.39
     - 268, 4.01, 2.96
   * - slow_hot
     - 434, 1.45, 2.91
     - 297, 8.20, 2.22
   * - slow_cold
     - 327, 1.55, 2.68
     - 293, 5.54, 2.35
   * - fast_cold
     - 355, 0.40, 0.57
     - 232, 1.57, 1.93
