Design review
=============

The plan was reviewed before design work began, and a second review of the
plan added cases C1 to C5. Each row gives the failing case, its severity, the
fix or the reason for none, and the run that covers it. Rows and benches are
those of ``signoff/herlume.toml``. Rows are judged by ``signoff run
signoff/herlume.toml``, which simulates the drawn core, feedback array,
reset chain and bias blocks from their extracted layouts and the leakage
loop from its schematic, except where a block bench is named or a row says
otherwise. Rows written before the core was signed off on its extracted
layout name the schematic runs they came from. ``make extracted`` repeats
every channel row on Magic's own netlist of the core, finger by finger.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a 1 uA step the output clips and a 1 kHz loop can only slew, so
       the output is still far off at 5 ms and winds up.
     - blocker
     - Large-signal boost in ``leak_comp`` on filtered errors, released near
       the baseline.
     - rows baseline_shift, leak_overshoot and leak_recovery (leak bench)
   * - R2
     - With 5 to 20 nA in the loop device, start-up takes 8 ms or more.
     - blocker
     - Preset of the integrator node while ``rst_n`` is low, the boost, and a
       zero-leakage crossover of 150 Hz or more.
     - rows startup and startup_level (startup bench)
   * - R3
     - A single reset device of 10 MOhm needs L beyond the model's 10 um.
     - major
     - ``reset_fb`` is 14 separate units of W 0.15 um, L 10 um, and the
       replica is the same unit.
     - netlist of ``reset_fb``; rows reset_return_2fc and reset_return_30fc
   * - R4
     - vref follows rppd, which leaves about 10 mV of the baseline window for
       every other error.
     - major
     - Cascoded vref source, ``irst`` taken back out of vref by a matched
       mirror in ``reset_bias``, matched OTA input pair.
     - rows baseline and baseline_mismatch (channel bench)
   * - R5
     - A dead or reversed serial path still gives a gain inside the function
       window.
     - major
     - The channel bench loads code 3 and reads it back from the array's code
       nodes, and the trim procedure loads every code it tries through the
       serial port and reads it back.
     - row register_load; trim bench
   * - R6
     - Minimum-length transmission gates have a dead band at slow_cold.
     - major
     - Switch devices of L 0.5 um, Ron Ctrim 0.08 ns or less from 0.30 to
       0.70 V at slow_cold (schematic, ``benches/blocks/feedback_array.spice``).
     - ``benches/blocks/feedback_array.spice``; rows rise_time and trim_gain
   * - R7
     - The loop's standing current and the fold source were missing from the
       noise budget.
     - major
     - Rf of about 10 MOhm, loop output device at half of full shot noise or
       less, fold source in the budget.
     - row enc (noise bench)
   * - R8
     - Trim and model benches exceed the CI budget.
     - major
     - One short transient per code (about 3 s each), one ngspice session per
       code because the register co-simulation runs once per session.
     - CI time of each landing
   * - C1
     - During the 1 uA step ``out`` clips and ``in`` falls towards ground, so
       the loop current overshoots and no boost meets both 20% and 5 ms.
     - blocker
     - Passive clamp from ``out`` to ``in`` in ``leak_comp``. It carries
       1 uA at 0.96 V at typ but not within the supply at slow_cold, and
       passes 1.3 nA at 0.70 V, so its window is not met yet.
     - rows leak_overshoot and leak_recovery (met at typ, slow_hot and
       fast_cold; open at slow_cold, where the loop cannot source 1 uA)
   * - C2
     - The start-up row passes with the loop held in preset or the output
       device stuck, because it only times settling to the final level.
     - major
     - ``leak_comp`` has an explicit ``preset_n`` port driven by ``rst_n``,
       the start-up bench releases ``rst_n`` after the ramp, and the final
       level is compared with the operating-point baseline.
     - row startup_level (met at every corner)
   * - C3
     - No bench measured the reset device, whose replica runs out of gate
       headroom at slow_cold.
     - major
     - Reset bench at every corner. The chain has 11 units and ``irst`` is
       0.3 uA, and ``vgr`` is filtered by PMOS pseudo-resistors, which stay on
       near the supply.
     - rows reset_return_2fc and reset_return_30fc (met at typ, slow_cold
       and fast_cold; 1.12 and 1.25% at slow_hot, open)
   * - C4
     - A burst of four 30 fC pulses at 1 uA leakage engages the boost and
       shifts the baseline.
     - major
     - The boost timer restarts whenever ``out`` returns within about 30 mV
       of ``vref``.
     - row burst_baseline (burst bench; met at typ, slow_hot and fast_cold)
   * - C5
     - Daisy-chained registers load wrong codes when ``sdo`` changes on the
       edge that the next register samples.
     - major
     - ``sdo`` is retimed on the falling edge of ``sck``.
     - row logic_bench (``tests/logic/trim_reg_tb.sv``, second clock 1 ns
       late and 1 ns early) and the planted logic fault

The leakage loop was revised after the first channel, and a review of the
revision added cases L1 to L11. Each row names the bench and the row of
``signoff/herlume.toml`` that covers it. The figures in the Fix column are
schematic figures at typ from development runs of the ``leak_comp`` block
bench and of ``signoff sim`` on the channel bench. Where a row is still open, the
pending list gives its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A register reset also preset the loop, and the channel bench read its
       baseline 6 to 22 mV above the settled value.
     - major
     - ``preset_n`` is a macro pin of its own. Every bench holds it high, and
       the start-up bench releases it 20 us after the supply and ``iref``.
     - channel bench (baseline within 0.8 mV of its operating point at typ),
       rows startup and startup_level
   * - L2
     - The degeneration that gives the range also sets the loop's floor.
     - major
     - Two output paths: a small degenerated device for the standing current
       and a mirror that turns on above about 120 nA. Floor 48 Hz, 1.06 kHz at
       1 uA (typ).
     - rows startup, startup_level, baseline_shift
   * - L3
     - A clamp cannot be off at 0.6 V and carry 1 uA at 0.85 V at 85 C.
     - major
     - Upper clamp with its threshold from a replica at ``vref`` plus a
       resistor drop; the clamp only has to carry the deficit while the loop
       acquires.
     - leak bench, row inl
   * - L4
     - The loop's own noise keeps the ENC at 75 nA above 500 e-.
     - minor
     - Not met: 700 e- at typ.
     - row enc_leak75_stretch (pending)
   * - L5
     - A falling leakage step leaves the channel dead for tens of ms.
     - major
     - Lower clamp from a replica on 0.12 V and help on both signs of the
       error.
     - fall bench, row leak_fall_recovery
   * - L6
     - A signal pulse engages the large-signal help.
     - major
     - The help acts on the error behind a passive 30 us low-pass.
     - pulse and burst benches, rows pulse_undershoot, pulse_shape and
       burst_baseline
   * - L7
     - The filtered help runs past the baseline after the rising step.
     - major
     - Positive threshold near 100 mV, passive RC filter.
     - row leak_overshoot
   * - L8
     - After a falling step the help hands the last 50 mV to the 41 Hz floor.
     - major
     - Negative threshold near -25 mV (about -10 mV at 85 C).
     - fall bench, row leak_fall_recovery
   * - L9
     - The filter's state kicks the loop at release.
     - major
     - The low-pass node is preset to ``vref`` and its switch opens over
       about 600 us after ``preset_n`` rises (8 pF on its release node), once
       the core output is up.
     - rows startup and startup_level
   * - L10
     - An offset pair is no dead band.
     - major
     - Current subtraction, with the excess taken by a common-gate device that
       is reverse-biased while dead.
     - row pulse_undershoot
   * - L11
     - A 20% preset misses the 2 ms start-up budget.
     - minor
     - Preset from a 100x replica of the small output path; at typ it lands
       within 0.5 nA of the 10.9 nA standing current.
     - row startup

The behavioural model, the register's views and the planted faults that
guard them were reviewed against the same questions: what a wrong model or a
wrong register would look like, and which run would see it. Figures are from
``signoff sim`` on ``signoff/herlume.toml`` (core and leakage loop
schematic, other blocks extracted) and from ``make logic`` and ``make flow``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model whose poles are fitted to the rise bench agrees with the
       transistors by construction, so the agreement row would miss an error
       in the Verilog-A code or in the way it is run.
     - major
     - The model bench fits its parameters in Python from the transistor
       records and then simulates the compiled model in ngspice on the rise
       bench's stimulus, with its own rise measurement. Unit tests run the
       compiled model on a known answer (20 fC on 100 and 150 fF, a held
       1 uA, a clamped 3 uA). Agreement 0.45 to 1.26%.
     - row model_rise at every corner, ``tests/test_model.py``
   * - M2
     - The reset chain is a distributed line, so a lumped Rf fitted over the
       whole AC response misses it by 21% and gives the wrong Cf.
     - major
     - Loop fitted from 20 Hz to 10 kHz only (residual 0.9 to 4.4%), reset
       time constant from the pulse's own decay.
     - model bench figures ``loop_fit_residual_pct`` and
       ``rest_fit_residual_pct``
   * - M3
     - The model's loop has no large-signal help or clamps, so its leakage
       step takes 7 ms and its falling step does not settle.
     - major
     - Clamps fitted from a DC sweep of the loop block, help slews from a
       transient of the loop's current after both steps, with the clamp
       current taken off. Recovery within a factor of 0.5 to 3.7 of the
       transistors'.
     - ``make model-step`` (``doc/records.rst``)
   * - G1
     - Register reset: an output left unknown after ``rst_n`` would load a
       random trim into the array at power-up.
     - major
     - Shift register, update latch and ``sdo`` all reset. Synthesis builds
       the latch from the kit's latches with their own reset, because Yosys
       folded the reset into the enable, a clock-gating check on the first
       routed netlist failed by 0.51 ns, and the code could come out of
       reset as 0.
     - row logic_reset (0 unknowns, RTL and routed netlist)
   * - G2
     - Daisy chain: two registers on one ``sck`` net skewed by 1 ns either
       way must pass 8 bits without a hold or a shift error.
     - major
     - ``sdo`` on the falling edge (case C5).
     - row logic_bench (0 failed checks in 31,384), hold slack 0.12 ns at
       the fast corner (row flow_hold)
   * - G3
     - Update while shifting: with ``upd`` high during a frame the code
       follows every shift, so a tester that holds ``upd`` high loads
       intermediate codes into the array.
     - minor
     - Intended behaviour of a transparent latch, checked against the
       bench's model. The tester pulses ``upd`` after the frame, a quarter
       period clear of both ``sck`` edges.
     - row logic_bench, ``herlume/serial.py`` and its tests
   * - F1
     - Circuit fault: the core's M1 entered 20u wide instead of 200u, and
       drawn to match.
     - planted
     - The rise time grows to 9.1 ns at typ on the extracted core and the
       model's fitted poles move with it.
     - ``tests/faults/input_width_dropped.patch``, caught by row rise_time
   * - F2
     - Logic fault: ``sdo`` launched on the rising edge of ``sck``.
     - planted
     - The late-clocked second register takes each bit one shift early, and
       with an early clock ``sdo`` no longer holds from one falling edge to
       the next.
     - ``tests/faults/sdo_rising_edge.patch``, caught by row logic_bench

The channel that met every transistor row at the four corners was reviewed
again as a whole, by its fast path, its leakage loop and its feedback array,
with derived copies of the project's benches at one corner. Cases D1 to D5
and D8 are closed here, and D6 in part. The figures in the fix column come from ``signoff
sim`` on ``signoff/herlume.toml`` with the core extracted, unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's rppd puts half of a resistor's substrate capacitance at
       each end, so the 5.76 mm low-pass resistor of the loop loaded ``out``
       with 274 fF, and the rise at slow_hot was 5.73 ns.
     - major
     - The resistor is a 36 um first segment and twenty of 288 um. The rise
       at slow_hot is 4.54 ns and the phase margin 90.5 degrees in the CI run
       of the README's results, and the crossover 60 MHz (``loop`` bench).
     - row rise_time at every corner, ``make crossings``
   * - D2
     - At slow_hot M5C sat at the edge of triode at the baseline and M2
       left saturation above 0.58 V, so INL at code 0 rose to 1.14% with
       the baseline at 0.40 V.
     - major
     - ``vcp`` 11 to 23 mV higher from a shorter diode, ``vbc`` 47 mV lower
       below a new drop R6, ``vcn`` 24 to 50 mV higher. INL at slow_hot is
       0.57%, and 0.78% with the baseline near 0.40 V. The 50 mV margin on
       M2 and M5C over the whole range is out of reach at 1.08 V, because
       Vdsat stays at 0.13 V or more at 85 C (design notes, headroom of the
       output stack). The open-loop gain rows stay open with three attempts.
     - rows gain_base and gain_top of ``csa_core``, row inl, ``make
       mismatch32``
   * - D3
     - One MIM unit with its wiring (2.5 fF) is heavier than the least
       significant bit may be (1.82 to 2.15 fF), so the trim steps reached
       2.3%.
     - major
     - Bits 1 to 3 are 1, 2 and 4 units of 1.53 um, bit 0 two 1.64 um units
       in series (2.01 fF at typ) whose middle node rests on the junctions
       of a minimum PMOS to ``vdd``. Largest channel step 1.80 to 1.92%, and
       every corner and crossing trims with a code to spare at each end.
     - row trim_step at every corner, rows of ``signoff/feedback_array.toml``
   * - D4
     - Plate lines coupled 8 to 29 fF to each other, so the plate time
       constant was 0.61 ns and bit 0 was 4.7% heavier per unit.
     - major
     - One row of units, each plate straight down into its own gate, ``vss``
       shields at the column boundaries, every unit wired alike. The time
       constant is 0.28 ns at slow_cold.
     - row plate_time_constant of ``signoff/feedback_array.toml``
   * - D5
     - The steps bench read the transimpedance magnitude at 1 MHz, where Rf
       still dilutes each step (2.16 against about 2.22% at typ).
     - minor
     - Each step from the imaginary part of 1/Z, which Rf does not touch
       while the chain's gates float.
     - ``tests/test_bench.py`` (a record with 2% steps that the magnitude
       reads as 1.97%), row trim_step
   * - D6
     - The pulse couples through the reset chain's gates into ``vgr``, so Rf
       moves and ``out`` dips microseconds later: 8.2 mV after 30 fC at 1 uA
       at typ, 21.6 mV at slow_cold, and a 2 fC pulse 1.04% off its
       baseline 8 us later at slow_cold.
     - major
     - Partly fixed. 2.5 pF on ``vgr`` turned the chain into a distributed
       line and broke the model's fit, the trim centre and the steps bench
       (design notes), so it is not kept. Pseudo-resistors of 0.15/6.6 um
       bring the return to 0.60% at slow_cold for 10 electrons more ENC at
       typ. The undershoot stays open.
     - row reset_return_2fc at every corner, row pulse_undershoot
       (``signoff/pending``)
   * - D8
     - On fast MOS at 85 C the OTA's NMOS mirror ran below its devices'
       off current: shift 165 mV at 1.32 V.
     - blocker
     - Sub-nanoampere branches in PMOS, and a sink on ``in`` (D11).
       Shift 0.94 and 0.97 mV.
     - ``signoff/herlume_fast_hot.toml``
   * - D9
     - On slow cold MOS with best-case passives the upper clamp conducted
       99 nA at rest: ENC 3,306 e-.
     - blocker
     - A series device gated from a replica of ``in``. ENC 253 e-.
     - ``signoff/herlume_slow_bcs.toml``
   * - D10
     - The trim procedure did not say what loads ``in`` while the charge is
       injected, and the start-up settling did not name its reference
       level.
     - minor
     - Both stated in the datasheet and README.
     - datasheet, README
   * - D11
     - On fast MOS at 85 C and 1.08 V a held-off bleed on ``in`` and the
       loop's source carried 25 nA: ENC 355 e-.
     - major
     - A sink that a copy of the output device steers. ENC 301 e-.
     - ``signoff/herlume_fast_hot.toml``
