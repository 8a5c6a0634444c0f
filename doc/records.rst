Records outside CI
==================

These runs are too long for CI. Each is a make target. The mismatch record
below comes from the schematic netlists of commit "Shorten the leakage OTA
pair to 2 um for the rise at slow_hot", and no operating point in it needed
ngspice's transient fallback. It has not been run again since.

Mismatch, 32 samples
--------------------

``make mismatch32`` runs the channel and trim benches at typ over 32
fixed-seed mismatch samples (``signoff sim signoff/herlume.toml channel trim
--corner typ --samples 32``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Sigma
   * - Baseline
     - 0.30 to 0.40 V
     - 0.335 V
     - 0.392 V (sample 14)
     - 14.5 mV
   * - Gain at code 8 before trim
     - reported
     - 7.71 mV/fC
     - 7.86 mV/fC
     - 0.45% of the mean
   * - Gain error after trim
     - 2% or less
     - 0.009%
     - 0.85% (sample 7)
     - 
   * - Code chosen
     -
     - 6
     - 7
     -

Every sample meets both rows. The baseline sigma of 14.5 mV is above the 8 mV
that the plan allows for every error besides rppd, as the design notes
record.

Crossings
---------

``make crossings`` runs the channel, rise, trim, leak, fall, start-up and
reset benches at the six corners of ``benches/crossings.toml``. The MOS
corner, supply, temperature and passive corner of each are in that file
(ff, ss: MOS corner; bcs, wcs: resistors and capacitors together).
``make crossing-NAME`` runs one of them. The run below is from commit "Run
the channel on the drawn array, reset chain and bias; keep the core on its
schematic while its extracted .op fails at slow_cold", with the feedback
array, reset chain, reset bias and bias extracted and the core and the
leakage loop from their schematics, as in ``signoff/herlume.toml``. "not
settled" means the output was still more than 20 mV from its level before
the step at the end of the 5 ms window, so the bench gave no figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 8 (mV/fC)
     - Baseline (V)
     - V(in) - vref (mV)
     - Rise (ns)
     - Trim code, error
     - Leak step recovery (ms)
     - Fall recovery (ms)
     - Start-up (ms), final error (mV)
     - Reset return 2 / 30 fC (%)
   * - ff, 85 C, 1.08 V, bcs
     - 8.01
     - 0.340
     - **13**
     - **6.30**
     - 8, 0.15%
     - not settled
     - not settled
     - 3.53, 0.29
     - 0.006 / 0.008
   * - ff, 85 C, 1.08 V, wcs
     - 6.87
     - 0.339
     - **-60**
     - 5.37
     - **0**, 0.12%
     - not settled
     - not settled
     - 0.91, **68.4**
     - 0.003 / 0.005
   * - ss, 27 C, 1.08 V, bcs
     - 8.34
     - **0.297**
     - 178
     - **6.61**
     - 10, 0.62%
     - 1.79
     - 1.08
     - **5.24**, **23.6**
     - 0.70 / 0.47
   * - ss, 85 C, 1.08 V, bcs
     - 8.20
     - 0.310
     - 146
     - **7.01**
     - 9, 0.79%
     - 2.02
     - 1.30
     - 4.92, **25.1**
     - 0.085 / 0.22
   * - ff, 27 C, 1.32 V, wcs
     - 7.00
     - 0.379
     - **-52**
     - 4.45
     - 1, 0.19%
     - not settled
     - not settled
     - 2.04, **58.8**
     - 0.003 / 0.004
   * - ff, -40 C, 1.32 V, wcs
     - 7.00
     - **0.413**
     - **-2.8**
     - 4.06
     - 1, 0.15%
     - 1.74
     - 4.53
     - 3.83, **12.3**
     - 0.002 / 0.003

Bold figures miss a limit of the specification or of the project's own rows.
The misses are listed in ``signoff/pending`` under ``crossings``. Compared
with the run before the fold source got its diode-set cascode gate, the rise
at slow MOS with best-case passives fell from 6.97 and 7.77 ns to 6.61 and
7.01 ns, the baseline there rose from 0.288 and 0.296 V to 0.297 and
0.310 V, and the leakage loop now acquires 1 uA and returns after the
falling step at three crossings instead of one. At the three fast-MOS
crossings where it does not, V(in) is at or below vref, so the reset chain
carries no standing current out of ``in`` and a loop that only sources
cannot regulate. With worst-case passives at 85 C and 1.08 V the trim ends
at code 0, with no code to spare.

Channel on the extracted core
-----------------------------

``make extracted`` runs every channel bench at the four corners, and the
mismatch rows over 8 fixed-seed samples at typ, with the core amplifier taken
from its extracted layout as well (``signoff sim signoff/herlume.toml ...
-D core_layout=build/layout/csa_core.gds``). The feedback array, the reset
chain, the reset bias and the bias are extracted too, and the leakage loop is
simulated from its schematic. The run below was made on commit "Feed the help
mirror diodes of the leakage loop in the dead band, so the extracted channel
finds its operating point by .op" and took 11.7 min on 8 cores (88
CPU-minutes). Every bench found its operating point by ``.op``, with no
transient fallback.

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
