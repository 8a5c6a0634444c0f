Design notes
============

Each entry is a failure met while the channel was designed, with its cause
and the fix. A figure comes from the project bench that the entry names
(``benches/`` or ``benches/blocks/``), run at the corner named, either in a
development run folder or, where the entry says so, in ``signoff run``. It is
a schematic figure unless the entry says that drawn blocks were extracted.

Open-loop gain of 44 dB
-----------------------

The first core, with a single NMOS output sink and short channels, reached
only 44 dB at typ. The sg13_lv devices give an intrinsic gain of 20 to 35
even at L = 4 um, so the 1.4 kOhm output resistance of the 1.75 mA fold
source and the single sink set the output resistance near 8 kOhm. The sink
is now cascoded (M5C, gate ``vbc`` from the bias block, a port the plan did
not have), M2 and M4 are longer and wider, and the fold source keeps 0.25 V
at 1.08 V. The open-loop gain is now 60 dB at the baseline.

Slow rise from undecoupled cascode gates
----------------------------------------

With the bias lines driven only by their diodes, the rise time was 14 ns at
typ and the gain at 100 MHz was a third of gm1/Cout. The fold current coupled
through Cgs of M3 and M2 into ``vcn`` and ``vcp`` (1.5 mV on those nodes for
0.4 mV at ``in``). Every bias line now has a cap_cmim at the core (2 pF on
the cascode gates, 5 pF on ``vbn``, 10 pF on ``vbp``). The rise time fell to
4.4 ns at typ.

Bias noise dominated the ENC
----------------------------

The first noise run gave 519 electrons at typ. The bias lines carried the
noise of the reference diodes, of the pseudo-resistor filters and of the
current sources that feed the cascode replicas, and M4 (12 mS) and M5 turned
it into drain current. Three pseudo-resistors in series now filter every
line into the core's decoupling capacitors, which puts the filter corners in
the low kHz. The ENC fell to 180 electrons at typ with the leakage loop still
missing.

Excess noise of the reset chain
-------------------------------

With ``vgr`` decoupled to ground, the reset chain behaved as a distributed RC
line whose input conductance rises above 80 kHz, so the unit at ``in`` made
the most noise and the chain gave 147 electrons at typ, well above 4kT/Rf.
The capacitor on ``vgr`` was removed and the replica output is filtered by
three pseudo-resistors, so the chain gates float at high frequency. The chain
now gives about 110 electrons.

Bias stuck in its off state at slow_cold
----------------------------------------

At slow_cold the channel sat with ``out`` at 0.07 V. The reference diode was
cascoded by ``vbc``, and ``vbc`` was made from a current that the reference
itself set, so the all-off state was a valid operating point and ngspice
found it. The reference is now a plain diode and the 50 uA branch that sets
the PMOS reference has no cascode, which leaves the bias with one state.

No operating point at the slow corners
--------------------------------------

This entry and the next describe the state before the OTA tail of
``leak_comp`` was raised to 15 nA. After that change the channel finds its
operating point at all four corners, through ngspice's transient fallback
after gmin and source stepping fail, and every corner gives figures. The
search is still fragile: mismatch sample 8 at typ lands in a state with the
bias and the loop off, and a tail of 3 um instead of 1.5 um does the same in
that sample while 0.6 um and 6 um do not. The DC ambiguity described below is
therefore still the root cause to remove.

The leakage loop has since been rebuilt with no logic inside it (see
"Leakage loop without logic"). The benches that start from ``.op`` still
needed the transient fallback at slow_cold until their tolerance was relaxed
(see "Operating point at slow_cold"). The rest of this entry records the
cause.

At slow_hot and slow_cold the operating point of the whole channel does not
converge. Dynamic gmin stepping, true gmin stepping and source stepping all
fail, the last Newton iterate is not a number, and the transient then starts
from a dead circuit (``out`` near 0 V). typ and fast_cold converge, and the
start-up bench, which ramps from zero, settles at every corner. So the
intended solution exists. With every node set near it by ``.nodeset`` the
original circuit converges, and it tracks down to a supply of 0.91 V.

Deleting the boost's up path in ``leak_comp``, or its timer, makes the
operating point converge. At DC the 20 us timer is no delay, so the window
comparator, the gate and the timer form a chain of high-gain inverters that
closes a second loop around the OTA. That loop has an equilibrium at the
edge of the window, with the logic nodes at analog levels and the boost
partly on (found at typ with one steering variant: ``out`` 20 mV above
``vref``, ``timer`` at 0.46 V). Steering the boost current to a dump node,
into the OTA tail, keepers on the inner nodes, pull-downs on the timer,
solver options and a narrower second stage did not give one clean solution
at all four corners. ngspice's transient operating point, tried as a
fallback, also ends in the dead state. Still open: the boost needs a form
with no DC equilibrium inside its own logic, for example a deadzone
transconductor on a filtered error instead of comparator, timer and switch.

Leakage sets the OTA offset at 85 C
-----------------------------------

At slow_hot the start-up bench ends 17.5 mV above ``vref`` with the boost
off. The OTA of ``leak_comp`` runs on a tail of about a nanoampere, so the
off-state leakage of the devices on ``stage1`` at 85 C (the preset switch
MP1 and the boost paths) moves its balance. Removing MP1 alone halves the
offset. ``stage1`` also sits at 0.08 V, where the mirror output MNB is in
triode; a second-stage input device of 1/8 um lifts it to 0.31 V but leaves
the offset. The OTA tail is now 15 nA (MFT 1.5/10 um) with a narrower input
pair (0.3/10 um) to hold its gm down, and the start-up bench ends 4.1 mV from
``vref`` at slow_hot and 1.1 mV at typ. The leakage step overshoot rose to
12% at typ.

Reset return at slow_hot
------------------------

8 us after a pulse the output must be within 1% of its baseline. At slow_hot
Rf is about 12 MOhm, and after a large pulse ``out`` rises above ``in``, so
``in`` becomes the source of the chain and its overdrive falls by
V(in) - vref. Attempts so far, in the reset bench at slow_hot: 14 units at
0.2 uA gave 13.7% and 4.8% (with an unsettled baseline), 11 units at 0.25 uA
gave 0.99% and 1.28%, 11 units at 0.3 uA (the design now) give 1.12% and
1.25%, and 0.35 uA gave 1.05% and 1.16% and was not kept, because every step
of ``irst`` lowers Rf and raises the parallel noise. With the rebuilt
leakage loop and the lighter CL bank the return is 0.53 and 0.79% at
slow_hot and 0.62% at worst elsewhere (``.ci/run`` on a clean clone), so the
rows are met.

Leakage range at slow_cold
--------------------------

At slow_cold the loop cannot source 1 uA. ``vint`` rails at 0 V, the level
shift leaves ``leak_gate`` at 0.55 V, the leakage device delivers about
0.6 uA through its 100 kOhm degeneration, and ``in`` is pulled below ground
while ``out`` clips at 1.06 V. A wider leakage device (8/1 um) with 25 kOhm
of degeneration and a smaller level shift was tried, but its 5 ms transient
did not finish within 5 minutes, so it was not judged. The rebuilt loop
drives the output device's gate over the full second-stage swing and holds
1.5 uA at slow_cold by ``.op``. Its apparent failure to acquire a 1 uA step
within 5 ms there came from a failed operating point, described in the next
entry, and not from the loop. With the operating point found, the step
recovers in 2.74 ms at slow_cold.

Operating point at slow_cold
----------------------------

At slow_cold the ``.op`` of the whole channel failed in the ``leak``,
``fall``, ``burst`` and ``pulse`` benches (dynamic gmin, true gmin and source
stepping all fail), and so did the ``pulse`` bench at slow_hot. ngspice then
took its transient operating point, which after its 10 us ramp leaves the
bias filters unsettled, ``in`` at the supply and ``out`` near 0 V. Every
bench started from that state, so ``out`` sat 314 to 347 mV below ``vref``
before the leakage step, and the pulse bench found both channels more than
200 mV low. From that state and with no leakage the channel reaches its
baseline by itself in about 2.5 ms, so the circuit has one solution.

The failure depends on the solver tolerance and the temperature, not on one
part of ``leak_comp``. The ``.op`` converges at 0 C and fails at -20 C. It
converges at slow_cold with ``reltol`` of 1e-4 (3e-4 for ``burst``, which
holds 1 uA), and with 100 GOhm from every internal node of ``leak_comp`` to
``vss``, but not with any one group of those resistors removed. The nodes of
``leak_comp`` that carry only femtoamperes at -40 C are therefore too weakly
defined for Newton to meet ``reltol`` of 1e-5. Removing any one group of
devices (help, lower clamp, preset) also left the ``.op`` failing. Tried
without success: ``gmin`` of 1e-15, ``gminsteps``, ``srcsteps`` and
``gminfactor``, ``itl1`` up to 5000, ``pivtol`` and ``pivrel``, KLU,
``rshunt`` of 1e12 and 1e11 (1e10 converged but loads the nanoampere nodes),
and ``.nodeset`` on ``in``, ``out``, ``vint`` and ``filt``.

The benches that start from ``.op`` (``leak``, ``fall``, ``burst``,
``pulse``) now run with ``reltol=3e-4``. None of them needs the transient
fallback at any corner, and none stopped with 'timestep too small'. Figures
from ``signoff sim`` at each corner, schematic:

=========================  ======  ========  =========  =========
Figure                     typ     slow_hot  slow_cold  fast_cold
=========================  ======  ========  =========  =========
Leakage step recovery, ms  1.38    2.93      2.74       0.58
Overshoot, %               0.0     0.0       2.3        5.8
Falling step recovery, ms  2.64    2.11      2.34       1.83
Burst baseline, mV         2.26    3.23      2.52       1.83
=========================  ======  ========  =========  =========

Start-up level at the slow corners
----------------------------------

At slow_hot the start-up bench ended 25.1 mV above ``vref`` at 6 ms, and
26.4 mV at slow_cold. Probe copies of the start-up deck show that the core
output comes up 200 to 400 us after ``preset_n`` rises, while the low-pass
node ``filt`` was released after about 150 us. The negative help therefore
acted on the still-low output and raised ``vint`` by 66 mV, so the loop
current fell from 12.6 to 3.3 nA against a standing current of about 6.9 nA.
The remaining positive error lies inside the help's dead band, and the
linear loop at 3 to 4 nA removed only a few millivolts by 6 ms.

The low-pass is now released about four times later, after the core is up.
A first try discharged ``pdel`` through a stack of four 0.15/10 um devices.
Its inner nodes carry no current at -40 C, and in ``signoff run
signoff/herlume.toml`` the ``channel``, ``rise``, ``inl``, ``reset`` and
``pulse`` benches then needed the transient fallback at slow_cold. The
single discharge device MDS is kept, and CD is 8 pF (73 x 73 um) instead of
2 pF. The ``signoff sim`` start-up figures are now 0.004 mV at typ, 4.19 mV
at slow_hot, 7.21 mV at slow_cold and 0.06 mV at fast_cold, with settling in
3.57 ms or less. At slow_cold the benches that start from ``.op`` find it
directly again.

slow_cold is still open. There the loop current has reached 9.4 nA at the
release, while MPV is still settling the preset, against about 9.9 nA
standing. It drops to about 7.5 nA within 30 us of the release, and
``in`` is still rising at 6 ms. A complementary NMOS beside the preset
switch MPV (2/1 um) made it worse (8.1 mV instead of 6.6 mV in a probe copy)
and was not kept. A wider and longer MPV (8/2 um, two fingers) settles the
preset before the release, and shows that the fixed preset itself is off:
it gives 8.0 nA at slow_cold and 9.8 nA at slow_hot against standing
currents of about 9.9 and 6.9 nA, and the release lowers it by another
1.4 nA. The start-up level then became 10.1 mV at slow_cold and 5.7 mV at
slow_hot (probe copies), so MPV stays 2/1 um. A replica of
(V(in) - vref)/Rf was not built, because ``leak_comp`` sees neither ``vgr``
nor ``irst``, and ``ibc`` does not track ``irst`` over the corners.

Pulse on leakage at the slow corners
------------------------------------

With the operating point found, the pulse bench gives figures at every
corner. The undershoot after 30 fC on 1 uA is 8.58 mV at typ, 6.38 mV at
slow_hot, 15.8 mV at slow_cold and 10.7 mV at fast_cold, and with no leakage
it is 6.92, 4.94, 14.0 and 8.94 mV, so most of it is the channel's own
response and not the leakage loop. The pulse shape differs by 2.48, 3.13,
3.02 and 2.14%. Still open.

Register co-simulation runs once per session
--------------------------------------------

Icarus behind d_cosim runs once in an ngspice session. A second analysis
prints that the simulation cannot be reused and keeps the register frozen.
The start-up bench therefore runs its transient first and its operating
point last, and the trim procedure starts one ngspice session for each code.

Shot-noise coupling capacitor stalled the noise bench
-----------------------------------------------------

The first noise deck coupled the shot-noise resistor to ``in`` through 1 F,
and its transient took 100 s. The resistor now returns to a source set to the
operating level of ``in``, so it carries no DC current and needs no
capacitor.

Leakage loop
------------

- The rppd body node ``sub!`` floated inside the subcircuit, and the
  operating point landed on false states. The body is now tied to ``vss``.
- A level shift of 0.53 V pushed the second-stage load into triode and left
  only 46 dB from ``out`` to ``vint``. MD is now 2/2 um, which gives a 0.46 V
  shift and 61 dB.
- A boost that raised the OTA tail current twenty times also raised its gm
  twenty times. At 1 uA the boosted crossover (about 400 kHz) lay above the
  RfCf pole and the simulator stalled. The boost now steers a fixed current
  into or out of the first-stage output, so it leaves the small-signal loop
  alone.
- The boost first ran the wrong way and sank current while ``out`` was high.
  The source and sink paths were swapped.
- Cutting the OTA tail in proportion to the leakage turned a common-mode
  change into an output error (5.6 mV of baseline, 36 dB of DC loop gain near
  100 nA). Removed.
- A divider after the input pair starved its NMOS mirror to picoamps, and the
  offset grew beyond 20 mV at 1 uA. Removed.
- An active clamp (common-gate sensor and inverter) met the window but sat in
  a loop with the core's integrator and relaxation-oscillated between 0.53
  and 0.90 V. The clamp is passive again.
- The millisecond benches stopped with 'timestep too small' at every corner.
  They run with a 0.5 us maximum step, ``reltol=1e-5`` and ``trtol=1``.

Feedback array
--------------

The figures in this entry are from ``signoff sim`` runs of the steps, trim,
rise and loop benches in a development run folder, on the schematic unless
the entry says extracted.

- With the 2.17 fF unit the step from code 0 to 1 was 2.01% at typ and 2.05%
  at slow_cold. A step below 2% needs the code trimmed at the wcs corners to
  stay under about 3.5, so the range now sits lower. The unit is the smallest
  MIM the rules allow (1.14 x 1.145 um, 2.14 fF) and the base is 96.9 fF,
  sized against slow_cold. The largest step is now 1.94% at typ, 1.98% at
  slow_cold and 1.92% at fast_cold, and typ trims at code 6.
- The fixed 100 fF of the CL bank slowed the rise and bought margin that was
  not needed. It was removed and the bank steps are 10, 20, 40 and 80 fF. The
  rise at slow MOS with best-case passives, 85 C and 1.08 V fell from 6.47 and
  6.65 ns to 5.65 and 5.76 ns, with 87 to 90 deg of phase margin.
- Drawn, each unit carries 0.24 to 0.35 fF more, because TopMetal1 must be
  1.64 um wide over a 1.14 um MIM and overhangs the Metal5 plate rim, and the
  in plate on TopMetal2 covers the plate rims. The extracted array adds
  2.14 fF to Cf (budget 2 fF), and bit 0 is 2.49 fF. On the extracted array
  the largest step is 2.10% at typ and 2.25% at slow_cold (``signoff sim``
  of the steps bench with the array's layout key, development run).
- A base 18 fF larger (4.28 um base units in a copy of the extracted
  netlist) brings the largest step to 1.83% at typ and 1.93% at slow_cold,
  but the gain at code 8 at slow_hot falls to 6.14 mV/fC and the trim search
  ends 12.6% away from 8.0 mV/fC at code 0. The range and the step bound
  together need a least significant weight of about 2.1 fF or less, because
  the span of +/-12% sets the weight to 1.6% of the mid-code Cf and the
  8.0 mV/fC target sets that Cf. The smallest drawn MIM gives 2.45 to
  2.49 fF, so the step stays open on the extracted array. A sub-unit least
  significant bit (two units in series with a defined middle node, or a
  metal finger capacitor) is the way out.
- The Metal1 stubs over Via1 failed V1.c at 0.2 um and are now 0.3 um wide.

Leakage loop without logic
--------------------------

The loop was rebuilt with no comparator, timer or switch inside it. Every
``.op`` of the channel at typ converges by gmin stepping. Figures are from
``signoff sim`` runs at typ in a development run folder, on the schematic.

- NMOS devices with Vgs = 0 leak 24 pA at typ, 35 pA at slow_hot and 1.5 nA
  at fast MOS, 85 C and 1.08 V, against about 0.17 nA per OTA mirror side.
  Every help and preset path now reaches ``stage1`` or the mirror diode
  through PMOS devices only.
- After current subtraction the help's excess diode still sat at the triode
  drop of its sources and put 4 to 12 pA on ``stage1`` at zero error (2 to
  6 mV of offset at typ). The excess now goes through an NMOS common-gate
  device that is reverse-biased while dead. The offset is 0.18 mV at typ and
  1.6 mV at slow_hot.
- The OTA mirror's diode and output drains differed by 0.15 V, which gave
  3 mV of offset at typ. A stacked-diode cascode mirror equalises them.
- Charge on the integrator is conserved at release, so a preset error of
  ``stage1`` moved ``vint`` by the same amount (75 mV gave 4 nA of wrong loop
  current). The second stage is switched off during preset and ``stage1`` is
  preset from a follower replica of M2.
- The core output comes up 70 to 100 us after ``preset_n`` rises, so the help
  drove the integrator while ``out`` was still low and left 23 mV that the
  47 Hz floor could not remove. The low-pass node's preset switch now opens
  over about 150 us after release.
- The OTA's split pair had its gates on ``out`` at 10 um length (two of
  4.65 um in 31 fingers), about 0.3 pF of load, and the rise at slow_hot went
  from 5.3 to 6.27 ns in ``signoff run signoff/herlume.toml``. The pair is now
  2 um long: 5.91 ns at slow_hot (``signoff sim ... rise --corner slow_hot``),
  and the baseline over the 8 mismatch samples at typ stays at 0.335 to
  0.382 V.
- Still open at typ: the undershoot after a 30 fC pulse at 1 uA is 8.5 mV
  (6.8 mV with no leakage, so part of it is the channel's own), the pulse
  shape at 1 uA differs by 2.47%, the falling step recovers in 2.58 ms, the
  loop only sources, and the ENC at 75 nA is 700 e-.

Reset return and the chain gate
-------------------------------

Probe runs at slow_hot (copies of the reset bench deck, schematic) show that
the chain's gate capacitance couples a pulse onto ``vgr`` (4.7 mV for 2 fC,
60 mV for 30 fC), which recovers through the PMOS filter within microseconds
and leaves -1.1% at 8 us. A capacitor on ``vgr`` of 3 to 10 pF brings the
return to 0.55 to 0.70%, at 8 e- more ENC for 10 pF. A 5 pF cap_cmim in
``reset_bias`` together with a lower ``irst`` made typ and fast_cold worse
and was taken back. About -0.6% of the remaining error is the leakage loop's
integrator following a 2 fC pulse. ``irst`` is 0.12 uA at slow_cold and
0.52 uA at fast_cold in the channel (not 0.3 uA), because MN6 in ``bias`` is
0.15 um wide, so the standing current reaches 16 nA at fast_cold against
15 nA. Still open.

Rise at slow MOS with best-case passives
----------------------------------------

With bcs rppd, ``vcp`` rises from 0.275 to 0.331 V, the fold source M4
approaches triode and takes signal current from M2, and M5C is in triode at
the 0.293 V baseline. A 300 um M2 gave 5.73 ns there but lowered the typ gain
by 2.3% and took the slow_cold 30 fC return to 1.018%, so it was taken back.
The rest of the fix belongs to ``vcp`` in ``bias``.

Trim register and its co-simulation view
----------------------------------------

- Each ``sck`` edge shifted twice. The adc_bridge reports an unknown level
  between its thresholds, and Verilog counts 0 to X and X to 1 as two rising
  edges. The co-simulation wrapper now holds each input at its last valid
  level.
- The register stayed unknown through reset, because a process that waits on
  its inputs does not run at time zero. The wrapper uses ``always_comb``.

Build
-----

- The shell sets ``PDK=sky130A``, which overrode a default in the Makefile
  and gave xschem the wrong library, so every device was missing. The
  Makefile now sets ``PDK`` outright.
- The tester pin sources depended only on the Python that writes them, so a
  changed schedule in the Makefile kept the old sources, and the leakage and
  reset benches ran with a reset pulse that also preset the loop (6 mV of
  baseline shift at typ instead of 0.35 mV). They now depend on the Makefile.
- xschem exits 0 when a symbol is missing and writes ``IS MISSING`` into the
  netlist. The netlist rule now fails on that text.

Baseline spread over mismatch
-----------------------------

The channel bench over 8 mismatch samples at typ gives a baseline sigma of
9.4 mV, against the 8 mV that the plan allows for every error besides rppd.
Quadrupling the vref mirror (MP4, MP4C) left it unchanged, so the spread comes
from the reference diode MN0 and the PMOS reference MP0, which every bias line
shares. Still open.

Reset chain
-----------

The figures in this entry come from the block bench
``benches/blocks/reset_fb.spice``. It feeds the chain's gate from
``reset_bias`` on ``bias``, holds ``out`` at ``vref`` and ``in`` at 0.45 V.
They are from ``signoff sim signoff/reset_fb.toml chain --schematic`` in a
development run folder and agree with the extracted chain in ``signoff run
signoff/reset_fb.toml``, because the extraction adds only capacitance.

- The first layout script asked ``SG13_dev`` for a PCell named
  ``sg13_lv_nmos`` and KLayout made none. The library's PCell is ``nmos``, and
  its devices extract as ``sg13_lv_nmos``. ``layout/reset_fb.py`` now asks for
  ``nmos``, as ``layout/feedback_array.py`` does.
- The first bench drove ``in`` with ``out`` at ``vref`` and read 7.90 MOhm at
  typ and 19.55 MOhm at slow_cold. With about 0.1 V across it the chain is
  close to saturation at the ``in`` end, so that figure rose steeply with
  V(in), from 15.6 to 35.2 MOhm at slow_cold for ``in`` from 0.43 to 0.49 V
  (a copy of the bench with ``in`` swept). While Cf discharges, the core holds
  ``in`` and ``out`` moves, so the return is set by the ``out`` end, whose
  resistance does not move with V(in). The bench now drives ``out``. The
  reset bench at slow_cold (``signoff sim signoff/herlume.toml reset``) returns
  to 0.62% of a 2 fC pulse 8 us after it, which 19.55 MOhm with 125 fF would
  not allow.
- Seen from ``out``, Rf is 5.68 MOhm at typ, 8.96 MOhm at slow_hot,
  8.36 MOhm at slow_cold and 3.49 MOhm at fast_cold. The first window of 10
  to 13.3 MOhm took its lower bound from the 100 e- reset-noise budget and
  missed at every corner, while the channel met its ENC and reset rows at
  every corner. The lower bound now comes from the ENC limit: below 3 MOhm
  the reset noise passes 180 e- at 85 C and leaves less than 20% of margin.
  The spread follows ``irst``, which is 0.31, 0.20, 0.12 and 0.52 uA at these
  corners because MN6 in ``bias`` is 0.15 um wide. At fast_cold the standing
  current in the bench is 23.0 nA, which stays open under
  ``standing_current``.

Bias and reset bias layouts
---------------------------

Both failures below were found by the DRC of ``signoff run
signoff/reset_fb.toml`` on ``layout/reset_bias.py`` and ``layout/bias.py``.

- The three PMOS filter units on ``vgr`` lie in rows 1 um apart, and the pSD
  that each PCell draws around its unit leaves 0.25 um between rows, which
  failed pSD.b (0.31 um). One pSD rectangle now covers each stack of PMOS
  filter units, in ``bias`` too.
- The ports ``irst`` and ``ibc`` of ``bias`` reach their Metal2 tracks at a
  single via, and a track of 0.4 by 0.3 um failed M2.d (0.144 um2). Every
  track is now at least 0.6 um long.

Core amplifier drawn
--------------------

The figures in this entry come from ``signoff run signoff/csa_core.toml``
(extracted core, bias from its schematic) and from ``signoff sim`` runs of the
block bench ``benches/blocks/csa_core.spice`` in a development run folder,
where the entry says schematic.

- The 10 pF capacitor on ``vbp`` was one MIM of 81.6 um square, and DRC
  refused it (MIM.g, at most 5625 um2 for one MIM). CDB is now two MIMs of
  57.7 um square, drawn side by side with their top plates joined on
  TopMetal1 and written as one instance with m=2. Two separate instances
  (CDB1 and CDB2) made gmin and source stepping fail at slow_cold in the
  ``channel``, ``rise``, ``inl``, ``reset`` and ``burst`` benches of
  ``signoff run signoff/herlume.toml`` on the schematic, although a
  capacitor changes no DC solution. Most figures through ngspice's transient
  fallback were unchanged (``channel``: 0.352 V and 7.35 mV/fC), but the
  burst bench then found the loop holding 1 uA at slow_cold. With m=2 the
  operating point converges by gmin stepping again, and the burst bench is
  back to its earlier result.
- With the extracted core in the channel (``signoff sim`` of the
  ``channel`` bench at slow_cold with the layout key of csa_core added in a
  development copy of ``signoff/herlume.toml``), the operating point again
  needs the transient fallback, and the fallback ends with ``vbp`` at
  1.0 V and ``out`` at 0.6 mV, because the pseudo-resistor filters of the
  bias have not charged their decoupling capacitors. ``itl1=1000`` and more
  gmin and source steps did not help. The operating point of the whole
  channel at slow_cold sits at the edge of convergence. Still open.
- The poly bar that ties the gates of M3 (L 0.15 um) ended at the outer gate
  edges, so its end contacts stood 5 nm outside the poly (Cnt.g). The bar now
  reaches 0.15 um past the outer gate centres of every device.
- The first DC servo of the block bench was an unbounded error amplifier of
  gain 1000 on ``in``, and the operating point converged with ``in`` at
  -350 V and ``out`` at 0 V. The servo is now bounded by a tanh to 0.1 to
  0.9 V with a gain of 200, and ``out`` lands within 0.35 mV of its target.
- The open-loop gain misses the 66 dB budget at every corner. On the
  extracted core it is 55.0 dB at slow_hot with ``out`` at 0.35 V and
  43.4 dB with ``out`` at 0.67 V (59.0 and 56.2 dB at typ). At slow_hot and
  0.35 V the sink cascode M5C sits in triode (Vds 0.12 V against a Vdsat of
  0.15 V), and the fold node sees only about 1.6 kOhm, so M2 takes less than
  half of the signal current at DC. At 0.67 V, M2 keeps 0.14 V from ``fc``
  (0.81 V) to ``out`` and leaves saturation. On the schematic, M2 at 0.5 um
  (170 um wide) gave 2.1 dB more at 0.35 V and 0.5 dB less at 0.67 V, M4 at
  1 um (1400 um wide) gave 0.4 dB, and ``vbc`` lowered by 60 mV gave 0.7 dB.
  None of these was kept. Still open.

Fold source headroom and the cascode gate
-----------------------------------------

The figures in this entry come from ``signoff sim`` runs of the rise and
channel benches in a development run folder, with the drawn feedback array
extracted and the other blocks from their schematics.

- With the drawn array the rise at slow_hot was 6.27 ns. The fold node sat
  0.24 to 0.28 V under the supply, set by a drop of 10 uA across the rppd
  resistor R1 above the M2 replica, so M4 (L 0.5 um) ran with a gds of
  0.54 mS at slow_hot and 0.81 mS with slow MOS and best-case passives, and
  only 70 to 77% of the M1 signal current reached M2. With best-case
  passives R1 drops less, which is why the rise there was 25% slower than
  with worst-case ones.
- vcp now comes from a long PMOS diode (1/1 um at 10 uA, 24 times the
  current density of M2) from the supply, so M4 keeps the difference of the
  two overdrives, about 0.3 V, whatever the passives. The rise at slow_hot
  fell to 5.88 ns and at slow MOS with best-case passives, 85 C and 1.08 V
  from 7.67 to 6.99 ns. The cascode of the vref branch takes the same gate,
  so vref rose by 9 mV, and R3 is now 52.7 um instead of 54 um.
- A fold source of 1400/1 um instead of 700/0.5 um took the rise at
  slow_hot to 5.71 ns with the diode, and 250 um for M1 to 5.67 ns, but the
  wider M1 leaves V(in) - vref at 47 mV. Neither is kept, because the drawn
  core would have to be redrawn.

Extracted core at slow_cold
---------------------------

With the extracted ``csa_core`` the channel bench at slow_cold finds no
operating point by ``.op``: dynamic and true gmin stepping and source
stepping fail, and the transient fallback ends with ``out`` at 0.6 mV, ``in``
at the supply and ``vbp`` at 1.0 V, because the bias filters have not
charged. The start-up bench, which ramps from zero over 6 ms, settles on the
live operating point there (7.5 mV from vref), so that point exists. In a
reduced deck (the channel with fixed code inputs) a temperature sweep from
27 C follows the live point down to -37 C and falls to the dead one at
-38 C. The extracted core holds the same devices as the schematic, split
into single fingers, and adds only capacitance. The split alone is enough:
the schematic core with only M1 split into its 40 fingers, or only M4 into
its 140, fails the same way, with no parasitic capacitance and with the
junction areas left to the model, while splitting M2, M3, M5 and M5C does
not. A relative tolerance of 3e-4 recovers the split M1 but not the whole
extracted core, and 1e-3 does not either. ``klu``, ``abstol``, ``pivrel``,
``gmin``, ``itl1`` and ``itl6`` did not help, and ``rshunt`` of 1 GOhm
converges to a wrong point because the loop runs at nanoamperes.

Two causes have since been found in reduced decks (the channel with fixed
code inputs and no register, run at slow_cold in a development folder, and
judged by whether ``.op`` needs the transient fallback). The dead state is
not an operating point: started from it, Newton iteration ends on the live
point. It is what the fallback's short ramp leaves while the bias filters,
tens of megohms into 10 pF, are still charging.

The first cause was the filter from ``pd`` to ``vbp``. Its three PMOS
pseudo-resistors take their gates from ``vss``, so at slow_cold, with
``vbp`` near 0.5 V, they sit in weak inversion, and the gate leakage of M4
(350 um2) lifted ``vbp`` 25 mV above ``pd`` and cut the fold current. Three
NMOS units with their gates on ``vdd`` now stand beside them, in
``cells/bias.sch`` and ``layout/bias.py``. The lift is 0.4 mV, the fold
current is back (reduced deck, schematic bias), and V(in) - vref at
slow_cold rose from 147 to 169 mV (``signoff run signoff/herlume.toml``,
array, reset chain and bias extracted, core schematic). With this change the
reduced deck found its operating point by ``.op`` at nine
corners and crossings, on the schematic and on the extracted core alike.

The second cause was the dead-band help of ``leak_comp``. In the channel
bench itself, with the register's co-simulation and the APD model, and in the
reduced deck with the extracted bias, the ``.op`` still fell back at
slow_cold in five of eight runs at relative tolerances from 9e-5 to 2e-4.
Dynamic gmin stepping stopped near 2e-11 S, on a branch with the integrator
at the bottom rail. With the help outputs MHPO and MHNO removed, all eight
runs converged. In the dead band the mirror diodes ``hpd`` and ``hnd``
carried no current and sat at 550 and 6.5 GOhm. Keep-alive sinks of 15 nA
and 5 nA on those nodes also made all eight converge, but moved the baseline
by 26 mV, because the first stage's output branch runs below 1 nA and the
mirrored keep-alive currents reached it. PMOS pull-ups of 0.15/40 um with
their gates on ``vss`` converged with no shift, but as resistors of several
megohms they take a help current of the order of 100 nA (an estimate from
their on-resistance) before the diodes turn on, and the falling step then
did not recover within 5 ms at slow_hot and slow_cold (``signoff run
signoff/herlume.toml``). MHPK and MHNK now
feed 5 nA each from ``ibc`` into ``hpd`` and ``hnd``. The diodes stay off in
the dead band, each node rests near ``vdd`` at about 5 MOhm (the feed's
current over the thermal voltage), and the help starts 5 nA later. All eight
reduced runs converge, and every bench of ``make extracted`` finds its
operating point by ``.op`` at every corner. In ``signoff run
signoff/herlume.toml`` (array, reset chain and bias extracted, core
schematic) the falling-step recovery at typ went from 2.59 to 2.96 ms and the
start-up level at slow_hot from 2.30 to 3.14 mV.

The extracted core makes every bench slower, because each finger is a device
of its own. The channel bench at typ, run alone by ``signoff sim``, takes 20 s
on the schematic core and 53 s on the extracted one, and in a whole run on 8 cores the benches
take 1 to 5.5 minutes each, against the 60 s budget. The channel
configuration keeps the core's schematic, and ``make extracted`` records the
whole channel on the extracted core outside CI (``doc/records.rst``).

Servo of the open-loop bench
----------------------------

After the bias change above, the core's block bench
(``benches/blocks/csa_core.spice``, ``signoff run signoff/csa_core.toml``)
reached its first operating point at typ only through ngspice's transient
fallback. Its DC servo, a tanh error amplifier of gain 200 on ``in``, made
the loop through the core too stiff for gmin stepping: three of six runs
(the bench's own settings and five altered solver settings) fell back at
typ, on the extracted core and bias. With a gain of 40 none of 24 runs (four
corners, six tolerance settings) fell back, ``out`` sits within 2 mV of its
target, and the gain figures moved by 0.12 dB or less.


Channel model: the reset chain is no lumped resistor
----------------------------------------------------

The first model bench fitted Rf, Cf and the loop crossover to the whole AC
response of ``v(out)`` to a leakage current, from 20 Hz to 200 kHz, as a
lumped Rf in parallel with Cf inside a first-order loop. The fit missed the
response by 21% and gave Cf at code 8 as 96 fF, where the pulse gain gives
131 fF (typ). Above a
few kHz the reset chain acts as a distributed RC line: the real part of
1/Z falls from 1/5.92 MOhm to 1/11 MOhm between 10 kHz and 1 MHz, and its
imaginary part reads 83 fF at 100 kHz and 133 fF above 1 MHz. The loop fit
now uses 20 Hz to 10 kHz only, where the residual is 0.9 to 3.1% at the four
corners, and the reset time constant is taken from the pulse's own decay
between 60% and 5% of its peak (``model`` bench, ``signoff sim
signoff/herlume.toml model``, schematic core and loop, other blocks
extracted).

Channel model: the loop integrator had no DC path
--------------------------------------------------

The first Verilog-A loop was an ideal integrator. With 1 uA of DC leakage the
``.op`` converged only by gmin stepping, and the transient stopped at 20 ps
with a time step too small, because the integrator's node had no conductance
of its own in the DC matrix. The integrator now has a finite DC gain of
100 dB (``loop_dc_gain``), above the 60 dB that the loop needs, and the
pulse-train record on 1 uA runs.

Channel model: a tanh dead band is not dead
-------------------------------------------

The first model of the large-signal help switched on through a tanh of
3 mV width at its thresholds of +100 and -15 mV. At zero error the negative
side still carried 4.5e-5 of its slew, which the loop balanced with an
offset of about 1 mV at ``out`` (``tests/test_model.py``, 0.9 mV with a
2 uA/ms slew). The help now switches through a smooth step that is exactly
zero inside the dead band and continuous in its slope at the thresholds.

Channel model: the help is not one shape at every corner
--------------------------------------------------------

The loop current after the 1 uA step was first fitted as an exponential
ramp, as the output device's transconductance follows its current in weak
inversion. At typ the fit held, but at slow_cold the current rose and fell
as straight lines (0.54 uA/ms both ways), because there the degeneration
sets the device's transconductance. A ramp of the form rate I/(1 + I/knee)
fitted both, but its falling fit at typ gave a negative rate, as the clamp
current taken off the record is least certain near the bottom of the range.
The model now slews the loop current at the mean rate measured between 0.2
and 0.8 uA, which every corner gives. The model's recovery from the rising
step is then 0.40 to 1.55 ms against 0.57 to 2.91 ms on the transistors, and
from the falling step 1.57 to 8.2 ms against 1.93 to 2.96 ms
(``doc/records.rst``), because the model's linear loop at the standing
current is slower than the transistors' last approach to the baseline.

Channel model: the lower clamp at slow_cold
-------------------------------------------

At slow_cold the loop block's sweep, from 0.05 V up, never drew 1 uA
through the lower clamp, and the model bench stopped. The sweep now starts
at 0 V, and a clamp that stays under 1 uA in the sweep is fitted from its
levels at 0.1 uA and 10 nA and extrapolated one decade. At slow_cold the
lower clamp carries 1 uA at 0.046 V.

Update latch of the trim register in synthesis
----------------------------------------------

The first routed register failed the timer's clock-gating check by 0.51 ns.
Yosys had folded the behavioural latch's reset into its enable, as
``upd | !rst_n``, so releasing ``rst_n`` with ``upd`` low closed the latches
while the data of ``code[3]`` fell from 1 to 0, and the two buffers that the
clock tree put on the enable let the data win. The register could then come
out of reset with code 0 instead of 8. In synthesis each bit of the latch is
now an ``sg13g2_dlhrq_1`` with its own reset, bit 3 stored inverted, and
``flow/run.sh`` runs the routed netlist on the testbench and the reset test
with the kit's cell models (``make flow``). Simulation keeps the behavioural
latch, so the channel benches and the d_cosim view are unchanged.

Feedback array rows against the window
--------------------------------------

The drawn array misses two of its own rows at the wcs corners: Cf at code
15 is 147.4 fF against 145 fF, and the slowest switched plate has a time
constant of 0.61 ns against 0.3 ns at slow_cold (``signoff sim
signoff/feedback_array.toml array``). Each attempt below changes a copy of
the extracted netlist in a development run folder and runs the block bench
at slow_cold.

- Base units of 3.87 um instead of 3.92 um give 144.8 fF at code 15, inside
  the window, but raise the block bench's largest step from 2.48 to 2.54%
  and the gain by 2% at every code. Units of 3.82 um give 142.2 fF and
  2.61%, and units of 4.28 um give 167.1 fF and 2.10%. The window and the
  step bound pull the base in opposite directions as long as bit 0 weighs
  2.69 fF with its wiring, so neither row is met by the base alone.
- Neighbouring plate lines on Metal4 couple 22 fF (bits 1 and 2) and 29 fF
  (bits 2 and 3) to each other, so each plate carries 46 to 60 fF. Switch
  devices twice as wide bring the time constant to 0.286 ns, but put 66 fF
  more on ``out`` at code 15 (305 to 371 fF), which the rise time at
  slow_hot cannot take with its 4.5% of margin. With the plate-to-plate
  coupling moved to ``vss``, as grounded shields between the lines would
  move it, the time constant grows to 0.90 ns, because each plate then sees
  the whole coupling at every code. With the coupling removed, as lines
  spaced apart would remove it, it is 0.37 ns, and with spaced lines and
  switches 1.5 times as wide it is 0.29 ns for 33 fF more on ``out``.

The array is therefore left as drawn, and both rows stand in
``signoff/pending`` with these attempts. A redrawn array with a least
significant bit below one MIM unit, spaced plate lines and wider switches
meets both on these figures.

Lumped filter resistor on the output
------------------------------------

The rise at slow_hot, code 0, was 5.73 ns, with 1.13 pF on ``out``. Of
that, 274 fF came from RF, the 5.76 mm rppd of the loop's 30 us low-pass,
because the kit's rppd subcircuit puts half of the body's substrate
capacitance at each terminal. In silicon that capacitance sits behind
megohms, so ``out`` sees only the first few hundred micrometres. RF is now
a 36 um first segment followed by twenty segments of 288 um, and the rise
at slow_hot is 4.51 ns with the core extracted (``signoff sim
signoff/herlume.toml rise --corner slow_hot``). The phase margin at code 0
is 90.8 degrees there and 91.7 degrees at fast_cold (``loop`` bench). No
other long resistor sits on ``out`` or ``in``.

Merged fingers lose their fringe capacitance
--------------------------------------------

Magic extracts each 5 um finger of the core as a device of its own, so a
channel bench on the extracted core took two to three times as long as on
the schematic. The first merge wrote each group of parallel fingers as one
device with ``ng`` fingers and the summed areas. Its rise at slow_hot was
5.47 ns against 5.82 ns for Magic's netlist, because the kit divides the
outer fringe capacitance of a device by ``ng``. A gate-capacitance run of
M1 alone gave 411 fF for the merged device against 489 fF for forty fingers.
The merge (``herlume/fingers.py``) now repeats one finger with ``m`` and
the mean areas, which gives the same 489 fF, the same open-loop gain and
unity-gain frequency as Magic's netlist in the core's gain bench, and a
rise within 0.5% at typ (4.118 against 4.096 ns) in half the time. Under
mismatch ``m`` keeps the threshold spread of the whole device but draws one
width and length offset for all its fingers, which overstates that small
part of the spread.

Headroom of the output stack
----------------------------

The figures in this entry come from derived copies of the core's block bench
in a development run folder, which hold ``out`` at 0.30 to 0.67 V and print
the Vds and the Vdsat (``vdss`` of the PSP model) of M1 to M5C, from
``signoff run signoff/csa_core.toml`` (extracted core and bias) and from
``signoff sim signoff/herlume.toml`` runs of the channel benches. Where an
entry offsets a bias line, an ideal source added the offset to the line that
the schematic bias made.

- At slow_hot no bias keeps every device of the output stack 50 mV above
  Vdsat from 0.30 to 0.67 V. In this kit Vdsat at 85 C does not fall below
  about 0.13 V, even for a single device deep in weak inversion (140 uA, W
  up to 1400 um). With the core's sizes M4 and M2 need 0.21 and 0.17 V at
  the top of the range, where 1.08 V less 0.67 V leaves 0.41 V for both. At
  the bottom M5 and M5C need 0.17 and 0.15 V out of 0.30 V. With ideal
  offsets the best gain over the range at slow_hot is 48.0 dB (``vcp``
  120 mV higher, ``vbc`` 60 mV lower), against 40.9 dB before.
- A higher ``vcp`` slows the rise. M4 moves toward triode, the fold node's
  impedance falls, and less of the signal current of M1 reaches M2. The
  table gives the rise and INL benches at slow_hot with ``vbc`` 60 mV lower
  (bias from its schematic, the other blocks extracted).

  .. list-table::
     :header-rows: 1

     * - ``vcp`` offset (mV)
       - Rise (ns)
       - INL, code 0 (%)
     * - 0
       - 5.69
       - 0.80
     * - +30
       - 5.87
       - 0.54
     * - +60
       - 6.12
       - 0.39
     * - +120
       - 7.07
       - 0.28

  The rise row at slow_hot had 0.27 ns of margin, so ``vcp`` is raised by
  23 mV there. MP2 is now a diode of 0.57/0.5 um at 12 times the current
  density of M2, instead of 1/1 um. Its shorter channel lifts ``vcp`` most
  at slow_hot and least at slow_cold (11 mV), which leaves M4 74 to 98 mV
  above Vdsat at the baseline at every corner. A diode 0.36 to 0.4 um wide
  at L 0.3 um spread its lift better over the corners, but there ``vcp``
  moved 0.5 mV for each nanometre of width, so the wider device is kept.
- ``vbc`` cannot be lowered on its own node, because the mirror cascodes
  MN6C, MN4C and MN2C take their gates from the same node ``vbcd``, and
  ``irst``, ``ibc`` and the current of the ``vcp`` replica would move with
  it. R6 (6 um) now drops 47 mV from ``vbcd`` to the diode MN5, ``vbc`` is
  filtered from below it, and R5 is 8 um instead of 14 um. ``vbcd`` moves by
  4 mV or less, and ``irst`` and ``ibc`` by 0.2% or less. The Vdsat of M5
  and of M5C move together over the corners, so the source voltage of M5C
  that gives both the same margin at out = 0.30 V is 0.155 to 0.161 V at
  every corner. A resistor drop therefore sets it, and it now sits at 0.16
  to 0.19 V.
- ``vcn`` rises less at the slow corners. R2 is 50 um instead of 43 um,
  which lifts ``vcn`` by 46 to 50 mV at typ and fast_cold but by 24 to 26 mV
  at the slow corners, where MP3 leaves saturation as ``cnd`` nears the
  1.08 V supply. M1 keeps 145 mV or more above Vdsat.

The table compares the channel before and after the change. The rows marked
extracted come from ``signoff sim signoff/herlume.toml`` (feedback array,
reset chain, reset bias and bias extracted), the high-baseline INL from a
copy of the bias with R3 at 55.5 um, which lifts the baseline at slow_hot to
0.395 V before and 0.392 V after.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and corner
     - Before
     - After
   * - INL, code 0 (%)
     - ``inl``, slow_hot, extracted
     - 0.68
     - 0.51
   * - INL, code 0, baseline near 0.40 V (%)
     - ``inl``, slow_hot
     - 1.09
     - 0.78
   * - Rise time (ns)
     - ``rise``, slow_hot, extracted
     - 5.73
     - 5.82
   * - Rise time, typ / slow_cold / fast_cold (ns)
     - ``rise``, extracted
     - 5.25 / 4.92 / 4.78
     - 5.35 / 5.00 / 4.88
   * - Phase margin, code 0 / code 15 (deg)
     - ``loop``, slow_hot, extracted
     - 91.1 / 88.9
     - 91.2 / 89.0
   * - Gain at code 8 (mV/fC) and baseline (V)
     - ``channel``, typ, extracted
     - 7.62, 0.361
     - 7.60, 0.357
   * - Supply power (mW)
     - ``power``, typ, extracted
     - 2.475
     - 2.462
   * - Open-loop gain at 0.35 V, slow_hot (dB)
     - ``gain``, extracted core and bias
     - 57.7
     - 58.4
   * - Open-loop gain at 0.67 V, slow_hot (dB)
     - ``gain``, extracted core and bias
     - 40.9
     - 43.0

The open-loop gain still misses 66 dB at every corner. With the new bias, a
core with M5C at 200/0.6 um, M2 at 200/0.5 um and M4 at 1400/1 um (block
bench, schematic) gives 60.3 dB at 0.35 V, 62.0 dB at 0.50 V and 42.8 dB at
0.67 V at slow_hot, and its unity-gain frequency falls from 1.31 to
0.93 GHz. The NMOS devices of the kit have an intrinsic gain of only 16 to
26 from L 0.3 to 1 um at 85 C, so sizes alone do not reach 66 dB. The core
is left as drawn.

The array was left as drawn, with both rows in ``signoff/pending``, until
it was redrawn with a least significant bit below one MIM unit (next entry).

Feedback array with a least significant bit below one unit
----------------------------------------------------------

The array is now one row of eight units, 1.49 um at first (about 3.8 fF
drawn) and 1.53 um since the entry on the trim centre: bits 1 to 3 are 1, 2
and 4 of them, and bit 0 is two slightly larger units in series, one
in the row and its partner in the ring below it, with their bottom plates
joined as ``mid0``. Every unit has its own gate and clamp directly under it.
The figures below come from ``signoff sim`` of the block bench on the
extracted array in a development run folder unless the entry names another
bench.

- A first redraw kept two rows of four units, put a Metal4 plane on ``vss``
  under the whole grid and ran the plate lines on Metal3 and Metal2 between
  shields 0.25 to 0.31 um away, down to one gate per bit under the grid. The
  plates carried 9.5 fF (bit 1) to 23.7 fF (bit 3) to ``vss``, and the plate
  time constant was 0.45 ns at slow_cold. In Magic's extraction rules the
  plane under a unit's bottom plate adds about 1 fF of area and fringe
  capacitance, and a shield that close adds about 0.16 fF per um on each
  side, over 35 to 70 um of line per bit. With one row, each unit's lane
  drops about 16 um straight into its own gate, the shields stand at the
  column boundaries about 1.6 um from the lanes, and there is no plane. A
  plate now carries 3.9 fF of wiring per unit, and the time constant is 0.27
  ns at slow_cold for every bit.
- On the schematic the gate and clamp load a plate with about 1.5 times the
  unit, so a shorter channel helps more than a wider gate. At slow_cold,
  0.8/1.6 um gates give 0.19 to 0.22 ns at L 0.4 um against 0.22 to 0.25 ns
  at L 0.5 um, and gates 25% wider at L 0.5 um reach only 0.20 to 0.23 ns
  for 3 fF more on ``out`` at code 0. L 0.4 um still shows no dead band from
  0.30 to 0.70 V at slow_cold.
- The first DC path of ``mid0`` was an off NMOS (0.3/1 um, gate and source
  on ``vss``). At the fast_cold corner moved to 85 C (``--at temp=85``) bit
  0 weighed 0.64 fF at 1 MHz against 1.70 fF at 10 MHz, because the off
  channel puts the middle node's pole at 1 to 3 MHz. On the schematic a 10
  um channel still left 1.12 fF at 1 MHz. A junction leaks far less, so the
  path is now a diode.
- The kit's n+ diode to the substrate (dantenna, 0.48 um) stalled ngspice's
  transient: with bit 0 switching, a 1.2 us run of the array did not finish
  in 60 s, and the channel bench at typ did not finish in 15 minutes. The
  area model of that diode combines a series resistance, a 0.7 us transit
  time and breakdown parameters, and dropping any one of them from a copy of
  the model brings the run under a second. The path is now the kit's p+
  diode in an n-well island on ``vdd`` (dpantenna, 0.48 um), whose transit
  time is 1 ps. A 6.6 us run of the array takes 4.5 s, ``mid0`` rests at
  ``vdd``, and bit 0 changes by 0.002% between 10 kHz and 1 MHz at slow_hot
  and at the fast corner at 85 C. A pulse lifts ``mid0`` above ``vdd`` by
  about 0.4 of the output swing, where the diode's forward current stays in
  the femtoamperes.
- With the base sized for the 8.0 mV/fC target alone (a trim centre of 111.2
  fF at typ), Cf at code 15 was 113.6 fF at fast_cold against the 114 fF
  minimum. Two 5.65 um base capacitors put the centre at 112.65 fF at typ
  and code 15 at 114.8 fF at fast_cold, and the channel's gain at code 8 is
  7.90 mV/fC at typ (``channel`` bench).
- The p+ diode stalled the transient as well, once the channel ran on the
  extracted core: in ``signoff run signoff/herlume.toml`` the ``fall`` bench
  at typ stopped at 0.2 us with "timestep too small" on that diode, when the
  code load switches bit 0's plate and kicks ``mid0`` above ``vdd``. The
  path is now a minimum PMOS (0.15/0.13 um) in the same n-well island, with
  its drain and source strapped to ``mid0`` and its gate on ``vdd``. Its
  drain and source share one node, so no channel current flows, and its
  junctions to the well, in the PSP model, hold ``mid0`` at ``vdd``. The
  ``fall`` bench at typ then gives 2.97 ms. The PMOS's larger junction made
  bit 0 3% lighter (1.68 against 1.74 fF at fast_cold), so bit 0's units
  are now 1.6 um, which gives 1.74 fF at fast_cold and 1.92 fF at typ and
  the block's largest step of 1.94 to 1.96% again (``signoff sim
  signoff/feedback_array.toml array``).

Reset return from the chain's gate
----------------------------------

With the core extracted, the reset bench at slow_cold returned 1.04% of a
2 fC pulse 8 us later, against 1%. The output came back through zero within
4 us and dipped 1.6 mV, a tenth of the pulse, before it returned. The pulse
couples through the chain's gate capacitance into ``vgr``, which the three
pseudo-resistors leave floating at high frequency, and Rf follows ``vgr``
until the pseudo-resistors let it back. The figures below come from the
``reset``, ``pulse``, ``noise``, ``steps``, ``trim`` and ``model`` benches
with the core, feedback array and reset chain extracted, on schematic copies
of ``reset_bias`` in a development run folder, and from the clean-clone CI
run of the capacitor (extracted ``reset_bias``).

- 2.5 pF of cap_cmim from ``vgr`` to ``vss``, drawn above the block, gave a
  return of 0.30% (2 fC) and 0.29% (30 fC) at slow_cold and cut the
  undershoot after 30 fC at 1 uA to 2.4 to 4.4 mV at the four corners, for 7
  electrons more ENC at typ. But with its gates held, the chain becomes a
  distributed RC line, whose early decay is faster than one exponential (the
  model bench's Rf from the pulse fell from 9.05 to 5.94 MOhm at slow_hot).
  The model's two poles then no longer fitted the edge (32% at slow_cold,
  code 15), the gain at code 8 at fast_cold rose from 8.49 to 8.82 mV/fC,
  so the trim ended at code 15 with none to spare, and the line's own
  admittance at 1 MHz pulled the ``steps`` bench to 2.47% at fast_cold. A
  1 pF capacitor gave 0.69% and 0.84% at slow_cold.
- The pseudo-resistors are now 0.15/6.6 um instead of 0.15/10 um, so ``vgr``
  comes back faster and the gates still float at high frequency. The return
  at slow_cold is 0.60% and 0.54%, and at slow_hot 0.21% and 0.41%. ENC at
  typ is 286.7 against 276.9 electrons, and 307.6 against 295.3 at fast_cold
  with two stages of 10 um, which remove the same resistance. The undershoot
  after 30 fC at 1 uA stays at 18.2 mV at slow_cold, and stands in
  ``signoff/pending``. The layout moves the filter right of the replica,
  because the filter's gate spine down to the ``vss`` rail crossed the
  replica's drain stub once the units were shorter.

Model bench stopped at slow_cold
--------------------------------

With the pseudo-resistors shortened, the model bench's leakage-step run at
slow_cold stopped 25 us after the falling step on "timestep too small",
while the same deck with the capacitor on ``vgr`` had run. With time steps
of 1 us at most, instead of 2 us, it runs at every corner, and the rise
agreement is 0.70 to 1.59% in the clean-clone CI run of commit "Give the
README the redrawn array's figures" (extracted core and blocks). Tighter current and voltage tolerances alone did
not help.

Trim centre at the fast, hot, low-supply crossing
-------------------------------------------------

In ``make crossings`` the trim codes spanned 0 to 13, and fast MOS at 85 C
and 1.08 V with worst-case passives ended at code 0 (0.54% off the target)
with no code to spare. Moving every code up by one needs a centre about
1.9 fF lighter, which alone would take Cf at code 15 at fast_cold from
114.8 fF to about 112.9 fF, under the 114 fF of the array's own row
cf_code15. The span is therefore wider as well: units of 1.53 um instead of
1.49 um, bit 0's units 1.64 um instead of 1.6 um, and base capacitors of
5.59 um instead of 5.65 um. On the extracted array (``signoff run
signoff/feedback_array.toml``) Cf at code 15 is 114.2 fF at fast_cold and
138.3 fF at slow_hot, and the span +/-13.3 to 13.5%. That crossing now trims
at code 1 and the slowest, ss at 27 C and 1.08 V with best-case passives, at
code 13 (``signoff sim benches/crossings.toml trim``). The price is a larger
step: the ``steps`` bench gives 1.80 to 1.92% at the four corners, against
1.69 to 1.80% before.

Leakage loop on fast silicon at 85 C
------------------------------------

On ff MOS at 85 C with best-case passives, a corner pair that the locked
corners do not combine, the loop lost the baseline after the 0 to 1 uA step:
a shift of 165 mV and an overshoot of 38% at 1.32 V, and 120 mV and 40% at
1.08 V (``signoff run signoff/herlume_fast_hot.toml`` on commit "Run the
leakage step on fast silicon at 85 C at both ends of the supply in a
configuration of its own, and list its misses"). There a 0.15/10 um NMOS
with its gate on its source carries 1.5 nA and a 1/2 um one 5.5 nA, while a
0.5/10 um PMOS carries 13 pA (a device deck on the kit's models). The split
pair sent 0.2 to 0.4 nA into an NMOS mirror, whose diode sat at a few
millivolts while its output carried its own off current, and the preset
switch on ``stage1`` leaked another 0.55 nA, so the integrator saw no net
current and stopped. The help then carried the leakage with ``out`` far
above ``vref``.

The OTA's transconductance must stay near 6 nS for a 1 kHz crossover on 30
pF, and with branches of 10 nA that needs about 170 MOhm of degeneration,
while a 1% mismatch of the mirror would then offset the baseline by 17 mV.
The pair therefore still splits its current, but every branch under a
nanoampere is now a PMOS device. Figures below are from the project's
benches at the four corners and at the two corners of
``signoff/herlume_fast_hot.toml`` in a development run folder, schematic
loop, unless they name another run.

- The pair is NMOS (slices of 0.45/2 um beside 31 fingers that return the
  rest to ``vdd``) on a tail of two 0.15/10 um NMOS in series from ``nref``,
  16 nA at typ and 27 nA at ff, 85 C. Its 1/32 slices feed a 0.5/10 um PMOS
  mirror, 0.1 to 0.4 nA over the corners. A slice needs no off state,
  because it shares its gate and source with its fingers.
- The second stage is a PMOS M2 of 8/1 um with an NMOS load. With a 1/2 um
  M2, ``stage1`` sat lower than the mirror diode, and the baseline 1.6 mV
  below ``vref`` at typ and 4.0 mV at ff, 85 C, 1.08 V; with 8/1 um it is
  0.8 and 2.5 mV (an operating-point deck of the channel).
- The negative help leaves ``stage1`` through a 0.15/1 um slice of its
  common-gate device, 1/44 of the excess, and the rest goes to ``vdd``.
  While the help is dead the slice's gate sits 0.2 V or more below
  ``stage1``.
- The stage1 preset comes from an eight-fold diode replica of the second
  stage, powered only in preset, through a PMOS switch. A single-size diode
  left ``stage1`` 14 mV above its level at slow_cold, because Cint's
  displacement current flows through the diode's 1/gm while the ``vint``
  preset still settles, and ``vint`` then moved by the same amount.
- With the OTA alone the shift at 1.32 V was still 19.2 mV. V(in) - vref is
  -6.8 mV there, so the reset chain returns current into ``in``, and with
  the off current of the help device MPB about 4.7 nA must leave ``in`` at
  rest. A loop that only sources left ``out`` 21 mV below ``vref``. A
  held-off 1.5/1 um NMOS from ``in`` to ``vss`` now sinks 10.6 nA on fast
  silicon at 85 C, 0.9 nA at slow_hot, 0.3 nA at typ and 0.03 nA at
  fast_cold. A 1/1 um bleed left one of 12 fixed-seed mismatch samples at
  1.32 V with a shift of 10.6 mV, and a 2/1 um one stopped the rise, inl and
  reset benches at 1.08 V with 'timestep too small'. With 1.5/1 um the 12
  samples shift by 0.57 to 0.87 mV (the operating-point deck at 0 and 1 uA).
- 0.15/2 um slices gave a baseline from 0.322 to 0.387 V over 32 samples at
  typ, with a sigma of 14.6 mV against 11.7 mV for the old pair (``make
  mismatch32`` on the uncommitted design with those slices). Over 16 samples
  of the operating-point deck the OTA's offset sigma is 9.0 mV with 0.15/2
  um slices, 6.7 mV with 0.3/2 um and 5.9 mV with 0.45/2 um, as for the old
  pair. The wider pair costs 0.14 ns of rise at slow_hot.
- With the exact stage1 preset and the 0.45/2 um slices, the start-up bench
  at slow_cold ended 18.8 mV from ``vref`` at 6 ms and settled in 4.90 ms,
  against 7.56 mV and 4.00 ms before. The fixed preset current is about half
  the standing current there when the bias has settled, and the bias is only
  three quarters settled at the release. The old loop's ``vint`` lagged its
  preset by 8 mV at the release, which raised its current toward the
  standing current by chance. MPS of 1.75/1 um instead of 1.5/1 um brings
  slow_cold to 14.1 mV and 4.69 ms, and typ to 2.3 mV and 0.07 ms.
- As the sizes changed, the leak, fall, burst and pulse benches stopped with
  'timestep too small' at the code load at 200 ns at one corner or another,
  in the nodes of the filter chain. They run with ``rshunt`` of 1 TOhm,
  which moves none of their figures by more than 0.05 mV, 0.02 ms or 0.1
  points of overshoot at the six corners. ``reltol`` of 1e-4 instead left
  the burst and pulse operating points at slow_cold to the transient
  fallback.

``signoff run signoff/herlume_fast_hot.toml`` gives a shift of 0.81 mV at
1.32 V and 0.84 mV at 1.08 V, no overshoot, and a recovery of 0.94 and 0.87
ms. In the clean-clone CI run of commit "Keep every sub-nanoampere branch of
the leakage loop's OTA in PMOS devices and bleed in on hot fast silicon, so
the loop holds the baseline on fast MOS at 85 C" the rise at slow_hot is
4.68 ns (4.54 ns before), ENC 289 e- at typ and 273 e- at slow_hot (287 and
264), the pulse shape on 1 uA 2.06 to 2.86% (2.93 to 4.55%), and the
start-up settles in 4.69 ms at slow_cold (4.00 ms).

Upper clamp conducting at rest on slow, cold silicon
----------------------------------------------------

On ss MOS at 1.08 V with best-case passives, a pairing that the locked
corners do not make, the ENC was 3,306 e- at -40 C and 398 e- at 27 C
(``signoff run signoff/herlume_slow_bcs.toml`` on commit "Run the noise
bench on slow silicon with best-case passives in a configuration of its
own, and list its misses"). The upper clamp is a PMOS between ``out`` and ``in``, and a MOS device
conducts from whichever terminal is higher. Its gate came from ``vref`` plus
a resistor drop less a replica's gate-source voltage, while ``in`` sits at
the input device's gate voltage: with best-case rppd and cold slow silicon
``vref`` is 0.278 V and ``in`` 0.510 V, so the clamp carried 99 nA from
``in`` to ``out`` with no leakage, the loop supplied it through both output
paths, and their noise and the clamp's went into ``in``. The sign-off
corners hid it: at slow_cold, with worst-case passives, the clamp carried
1.5 nA.

Figures below are from an operating-point deck of the channel with a DC
sweep of the loop block, run with ``signoff sim`` in a development run
folder at every combination of ss, tt and ff MOS, -40, 27 and 85 C, 1.08
and 1.32 V and both passive corners (36 in all), schematic loop.

- A higher ``vref``-based threshold alone cannot serve. The drop above
  ``vref`` would have to grow from about 0.23 to about 0.46 V at best-case
  passives to keep the clamp under 0.1 nA at rest, and since it scales with
  ``ibc``, which spans 0.46 to 1.02 uA over the corners, and with rppd, the
  clamp would carry 1 uA only near 0.95 V at slow_hot and 1 V on fast hot
  silicon with worst-case passives.
- The clamp is now two PMOS devices in series, so it conducts only when
  the higher of ``out`` and ``in`` exceeds both thresholds. MCU keeps the
  ``vref``-based gate, which holds the clamp off over the signal range where
  ``vref`` is high. MCI, the same size, takes its gate from a replica of
  ``in``: an NMOS of M1's length at about a third of M1's current density
  (its gate sits 50 to 71 mV below ``in`` over the 36 combinations),
  lifted 1.68 times by a resistor divider on its gate, less the
  gate-source voltage of a replica of MCI at 0.1 uA.
- First attempt: the replica's level plus the drop of 2x ``ibc`` across
  470 kOhm. The drop followed ``ibc`` from 0.16 to 0.45 V, so the clamp
  still carried 3.3 nA at rest at ss, -40 C, 1.08 V with best-case passives
  and 2.7 nA at slow_cold, or would sit at 1 V on fast hot silicon.
- Second attempt, kept: the divider, whose ratio does not follow ``ibc``.
  With 1.3 mm of rppd over 1.9 mm the clamp carries 0.22 nA or less at rest
  at all 36 combinations (0.001 nA at ss, -40 C, best-case passives), and
  1 uA at 0.71 to 0.83 V at the four sign-off corners (0.67 to 0.81 V
  before, the model bench's fit in the sign-off run). With 1.0 or 1.15 mm
  it carried 0.76 or 0.41 nA at ss, 85 C, 1.08 V, best-case passives. A
  1.2/0.3 um replica NMOS, or one 0.6 um long, tracks ``in`` worse and left
  1.1 to 1.4 nA there.
- Over 16 fixed-seed mismatch samples the clamp carries 0.002 nA or less at
  rest at slow_cold and 0.06 to 0.33 nA at ss, 85 C, 1.08 V, best-case
  passives, and 1 uA at 0.80 to 0.87 V at slow_cold, because the replica
  NMOS is small (0.3/0.3 um) and its offset is multiplied by 1.68.

``signoff run signoff/herlume_slow_bcs.toml`` now gives 253 e- at -40 C and
277 e- at 27 C, and the loop's output device carries 10.8 nA at rest at -40
C instead of 65 nA. In ``signoff run signoff/herlume.toml`` on commit "Keep
the upper clamp of the leakage loop off at rest on slow cold silicon with
best-case passives, by a series device whose threshold follows a replica of
in" the ENC at slow_cold falls from 254 to 238 e- and the INL from 0.55 to
0.17% (0.14 to 0.05% at typ, 0.31 to 0.02% at fast_cold), because the old
clamp carried part of a 30 fC pulse near its top. The costs are at
slow_cold: the clamp holds ``out`` at 0.83 V instead of 0.67 V after the
1 uA step, so the help's filtered error is larger and the overshoot is
15.5% instead of 2.0% (12.8% with the 1.0 mm divider arm, a development run
of the leak bench), and the undershoot after 30 fC at 1 uA is 19.5 mV
instead of 17.5 mV and the pulse shape 4.33% instead of 2.86%, because the
whole pulse now reaches the loop. The added devices draw a new set of
mismatch samples, so the 8 samples at typ read 0.345 to 0.395 V of
baseline instead of 0.336 to 0.378 V.

With the new set, ``make mismatch32`` stopped at sample 17 in the trim
tester's deck with 'timestep too small' at 675 ns in the loop's filter
chain, the fault that the millisecond benches met at the code load. The
trim tester's deck now includes the same shunts of 1 TOhm, and the sample
runs through (its deck by hand with the shunts). The trim errors at the
four corners move by 0.01 to 0.02 points with them (0.64, 0.34, 0.41 and
0.70% in the run above).

Bleed noise on fast, hot silicon
--------------------------------

On ff MOS at 85 C with best-case passives the ENC was 354.6 e- at 1.08 V
and 343.3 e- at 1.32 V (``signoff run signoff/herlume_fast_hot.toml`` on
commit "Run the noise bench on fast silicon at 85 C in the fast-hot
configuration, and list its miss"). The held-off 1.5/1 um NMOS MBL on
``in`` sank 10.6 nA there at both supplies. At 1.08 V, where V(in) - vref
is +26 mV, the reset chain needs only about 4 nA, yet the output device
MOA sourced 14.8 nA to cover MBL as well. The shot noise of both currents
enters ``in`` directly: by the device contributions of ``.noise``, MOA and
its degeneration resistor gave 25% of the output noise power and MBL 13%,
and the lower clamp (1.6 nA) and the help device MPB (1.3 nA), which
conduct a little at rest there, another 8%. The bleed was sized for
1.32 V, where V(in) - vref is -6.8 mV and about 4.3 nA must leave ``in``,
so at 1.08 V it was paid for twice.

The figures below are from development runs with ``signoff sim`` in a run
folder of their own: operating-point and ``.noise`` decks of the channel
built from the noise bench's deck, and the noise and leak benches, all
with the blocks extracted and the loop from its schematic.

- The loop now sinks. MSR, on MOA's gate with 16 times its width over
  length, works against MSB, two 0.15/10 um NMOS in series from ``nref``
  (17 nA at typ, 27 to 28 nA on fast silicon at 85 C). The part of the bias
  that MSR does not carry flows through the PMOS diode MSD and its mirror
  MSM into the NMOS diode MSE, whose twin MSO sinks it from ``in``. The sink
  conducts only while MOA carries less than about a sixteenth of the bias,
  about 2 nA on fast hot silicon, and a 1 pF cap_cmim on the mirror's gate
  keeps the noise of MSR, MSB, MSD and MSM to 0.16% of the output noise
  power or less. MBL is gone.
- First attempt: the copy of MOA's current taken by an 8/2 um NMOS from the
  diode of MOR's replica, against a PMOS copy of ``ibc``. A 0.15/2 um PMOS
  carried 62 nA at typ and 110 nA at ff, 85 C, so the sink was on at every
  corner. With two 0.15/10 um devices in series instead, the NMOS copy's
  own off current, 11.6 nA at ff, 85 C, 1.32 V with its gate near 0 V,
  exceeded the bias, so the sink stayed off and ``out`` rested 12.8 mV below
  ``vref``. Every branch that steers the sink now carries 10 nA or more.
- Second attempt: MSR against MSB, with a 1/20 um sink pair. MSO's off
  current was 1.27 nA at ff, 85 C, 1.08 V, and 0.23 nA at slow_hot, where
  the start-up run then settled in 1.33 ms. At 85 C on ff an NMOS with its
  gate on its source leaks about 1.2 nA per micrometre of width at 20 um
  length, nearly whatever the length (0.77 nA at 0.5/20 um, 1.53 nA at
  0.15/10 um, 10.6 nA at 1.5/1 um), and a stack of two saves little
  (0.54 nA for two 0.3/10 um).
- Kept: a 0.3/20 um sink pair. MSO's off current is 0.77 nA at ff, 85 C,
  1.08 V and 0.06 nA at slow_hot.
- MSR of 16/2 um put 32 um2 of gate on ``vint``, and the overshoot after
  the 1 uA step at ss, -40 C, 1.32 V with best-case passives rose from
  19.92 to 19.99% (leak bench with ``reltol`` of 1e-4, against 20%); the
  same 0.25 pF as a capacitor on ``vint`` of the old loop gives 19.96%.
  MSR is now 8/1 um, a quarter of that gate, for 19.94%, and carries
  about 13 times MOA's current at 1.32 V on fast hot silicon.

On fast silicon at 85 C MOA now carries 5.3 nA at 1.08 V with the sink off,
and 1.8 nA at 1.32 V with the sink at 6.0 nA. ``signoff run
signoff/herlume_fast_hot.toml`` on commit "Halve the length of the sink's
copy of the loop's output device, so its gate loads vint a quarter as much,
and run the steps bench at reltol 1e-4" (blocks extracted, leakage loop from
its schematic, as for every figure of this section) gives 301.0 e- at 1.08 V
and 312.8 e- at 1.32 V, a shift of 0.97 and 0.94 mV after the 1 uA step, no
overshoot, and a recovery of 0.96 and 1.04 ms. Over 8 fixed-seed mismatch
samples at 1.32 V the ENC is 307.9 to 322.1 e- (318.7 to 350.9 e- with MBL
in the same kind of run), and at both supplies the shift is 1.13 mV or less
and the overshoot 4.9% or less. The sign-off run of the same commit gives
ENC 288, 267, 238 and 307 e- at typ, slow_hot, slow_cold and fast_cold (290,
274, 238 and 308), and ``signoff run signoff/herlume_slow_bcs.toml`` 253 and
277 e- as before. The leak bench runs at all 36 combinations of ss, tt and
ff MOS, -40, 27 and 85 C, 1.08 and 1.32 V and both passive corners, with an
overshoot of 19.92% or less, a shift of 2.3 mV or less and a recovery of
2.84 ms or less. With MBL it stopped with 'timestep too small' at the
leakage step at ss, -40 C, 1.32 V, wcs and tt, -40 C, 1.08 V, bcs, and with
the 16/2 um MSR at ss, -40 C, 1.32 V with either passive corner; with
``reltol`` of 1e-4 the 16/2 um design ran at all 36. In ``make crossings``
both leakage steps now settle at all six crossings. There the steps bench at
ss, 27 C, 1.08 V, bcs read a non-capacitive feedback at code 7, whose
``.op`` had failed every stepping and fallen to a transient operating point.
The steps bench now runs at ``reltol`` of 1e-4, which gives the same largest
steps to four digits at the four sign-off corners and the other five
crossings.

Two figures moved the wrong way, both through the fixed preset current of
the loop. At slow_hot MBL's 0.9 nA is gone, so MOA's standing current is
8.5 nA instead of 9.4 nA and lies further under the preset: the start-up
run ends 3.74 mV from ``vref`` instead of 3.00 mV and settles in 1.48 ms
instead of 0.07 ms (2.52 mV instead of 2.30 mV at typ, 10.28 mV instead of
10.27 mV at slow_cold). At the fast, hot, low-supply crossing with
best-case passives the preset gives 18.6 nA against the 5.3 nA now needed,
and the start-up level is 11.0 mV instead of 5.5 mV.

Sample 6 of the 8 at ff, 85 C, 1.08 V rests with ``out`` 27.5 mV above
``vref``, with MBL as with the sink, so the noise bench gives it no figure.
There the negative help's threshold, a current of 54 nA against the
difference of two 1.1 uA copies, falls past zero error under mismatch,
and the help's slice takes 0.35 nA out of ``stage1`` against the OTA's
0.33 nA. This is not mended here.
