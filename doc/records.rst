Records outside CI
==================

These runs are too long for CI. Each is a make target, and every figure
below comes from the schematic netlists of commit "Shorten the leakage OTA
pair to 2 um for the rise at slow_hot" (the feedback array is drawn, but the
channel still simulates its schematic). No operating point in either run
needed ngspice's transient fallback.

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
``make crossing-NAME`` runs one of them. "not settled" means the output was
still more than 20 mV from its level before the step at the end of the 5 ms
window, so the bench gave no figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 8 (mV/fC)
     - Baseline (V)
     - Rise (ns)
     - Trim code, error
     - Leak step recovery (ms)
     - Fall recovery (ms)
     - Start-up (ms), final error (mV)
     - Reset return 2 / 30 fC (%)
   * - ff, 85 C, 1.08 V, bcs
     - 8.06
     - 0.336
     - **6.63**
     - 9, 0.73%
     - not settled
     - not settled
     - 3.48, **6.2**
     - 0.009 / 0.011
   * - ff, 85 C, 1.08 V, wcs
     - 7.02
     - 0.338
     - 5.22
     - 1, 0.75%
     - not settled
     - not settled
     - 0.64, **73.3**
     - 0.004 / 0.005
   * - ss, 27 C, 1.08 V, bcs
     - 8.41
     - **0.288**
     - **6.97**
     - 11, 0.50%
     - 1.76
     - 1.10
     - **5.25**, **23.0**
     - 0.86 / 0.63
   * - ss, 85 C, 1.08 V, bcs
     - 8.15
     - **0.296**
     - **7.77**
     - 9, 0.48%
     - not settled
     - not settled
     - **5.23**, **44.1**
     - 0.006 / 0.13
   * - ff, 27 C, 1.32 V, wcs
     - 7.17
     - 0.379
     - 4.18
     - 2, 0.31%
     - not settled
     - not settled
     - 1.21, **69.0**
     - 0.003 / 0.004
   * - ff, -40 C, 1.32 V, wcs
     - 7.20
     - **0.414**
     - 3.72
     - 2, 0.14%
     - not settled
     - not settled
     - 3.56, **23.7**
     - 0.002 / 0.002

Bold figures miss a limit of the specification or of the project's own rows.
The misses are listed in ``signoff/pending`` under ``crossings``: the rise at
slow MOS with best-case passives (6.97 and 7.77 ns), the baseline below 0.30 V
there and above 0.40 V at fast MOS, cold, with worst-case passives, the
leakage loop that does not acquire 1 uA or return after the falling step
within 5 ms at five of the six crossings, and the start-up level. Every
crossing trims inside the code range with at least one code to spare.
