Herlume datasheet
=================

Herlume is a one-channel charge-sensitive preamplifier hard macro for the
readout of an avalanche photodiode (APD) pixel in a PET detector, on IHP
SG13G2. It integrates the charge of a 3 pF pixel on a trimmable feedback
capacitance, so a charge drawn from ``in`` gives a positive step at ``out`` of
8.0 mV/fC after trim, on a baseline near 0.35 V. Its 10-90% rise time of
about 5 ns carries the timing pick-off, and its noise of about 250 to 300
electrons suits 511 keV energy measurement. A slow loop from ``out`` back to
``in`` supplies the pixel's DC leakage of up to 1 uA and holds the baseline
while the fast response stays as it is. A 4-bit code in a serial register
trims the gain in production.

.. code-block:: text

               iref ──► bias ──► vbp vcp vcn vbn vbc   vref   irst   ibc
                                       │                │       │      │
      APD ─────┬──── in ──► csa_core ──┴──────► out ────┼───────┼──────┼──► next stage (0.5 pF)
     (3 pF,    │      ▲                          │      │       │      │
     leakage)  │      ├── feedback_array ◄───────┤   reset_bias │      │
               │      │   (Cf trim, CL bank) ◄── code[3:0] ◄── trim_reg ◄── sck sdi upd rst_n
               │      ├── reset_fb ◄─────────────┤  (vgr) ◄─────┘      │
               │      └── leak_comp ◄────────────┘  (out against vref) ◄┘
                          ▲
                       preset_n

The core amplifier is a folded cascode with a 1.5 mA NMOS input device whose
drain is cascoded, a 150 uA PMOS output cascode and the dominant pole at
``out``. The feedback capacitance is a cap_cmim array of a base capacitor
and four binary trim bits, switched on the output side by long-channel
transmission gates. The same code switches a compensation bank on ``out``.
A chain of 11 triode NMOS units of several megohms discharges the feedback
capacitance with a time constant of about 1 us. Its gate comes from a
replica of one unit, fed by ``irst`` from the bias block and referred to
``vref``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Direction
     - Function
   * - ``in``
     - analog in
     - APD cathode, DC-coupled. Signal charge and leakage are drawn out of it.
   * - ``out``
     - analog out
     - Output on a baseline of 0.30 to 0.40 V. Drive a load of 0.5 pF.
   * - ``iref``
     - current in
     - 10 uA reference current into the pin.
   * - ``sck``
     - digital in
     - Serial clock. Data is sampled on its rising edge.
   * - ``sdi``
     - digital in
     - Serial data, MSB first.
   * - ``upd``
     - digital in
     - Update. The code follows the shift register while ``upd`` is high.
   * - ``rst_n``
     - digital in
     - Register reset, active low. Loads code 8.
   * - ``preset_n``
     - digital in
     - Leakage-loop preset, active low at power-up only.
   * - ``sdo``
     - digital out
     - Serial data out for a daisy chain. Changes on the falling edge of
       ``sck``.
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply ``vdd``
     - 1.08 to 1.32 V
     - shared with the register
   * - Temperature
     - -40 to 85 C
     -
   * - Reference current ``iref``
     - 10 uA
     - from a source of 100 MOhm or more
   * - Detector capacitance
     - 3 pF
     - the gain and rise time are given for it
   * - Detector leakage
     - 0 to 1 uA
     - the loop's range is 2.5 uA or more at the four sign-off corners and
       on fast silicon at 85 C
   * - Load on ``out``
     - 0.5 pF
     -
   * - Signal charge
     - 2 to 30 fC
     - 0.30 to 0.67 V at ``out``
   * - Serial clock ``sck``
     - 10 MHz or less
     - the register is timed at a 100 ns period

Characteristics
---------------

The table gives every row of the specification and of the project's own at
the four sign-off corners: typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V,
85 C), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C). The
slow corners take the worst-case resistors and capacitors and fast_cold the
best-case ones. The analog figures come from ``signoff run
signoff/herlume.toml`` on commit "Halve the length of the sink's copy of the loop's output device, so its gate loads vint a quarter as much, and run the steps bench at reltol 1e-4" (7.3 min on 8 cores). That run simulates the
transistors with the core amplifier, the feedback array, the reset chain,
the reset bias and the bias extracted from their layouts, the core's netlist
with its parallel fingers merged, and the leakage loop, which is not drawn
yet, from its schematic (source *mixed* below). ENC is an estimate from ``.noise``. The
margin is the distance of the worst corner from the limit, as a share of
the limit. Bold figures miss their limit and are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 8

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Margin
     - Source
   * - Gain at code 8, 20 fC (mV/fC)
     - 6.8 to 9.2
     - 7.93
     - 7.27
     - 7.45
     - 8.57
     - 7%
     - mixed
   * - Gain error after trim (%), code chosen
     - 2 or less
     - 0.64 (7)
     - 0.34 (2)
     - 0.40 (4)
     - 0.69 (13)
     - 65%
     - mixed
   * - Rise time 10-90%, worse of codes 0 and 15 (ns)
     - 6 or less
     - 4.26
     - 4.68
     - 3.92
     - 3.87
     - 22%
     - mixed
   * - ENC, no leakage, CR-RC2 200 ns (e- rms)
     - 350 or less
     - 288
     - 267
     - 238
     - 307
     - 12%
     - mixed
   * - INL, code 0, 2 to 30 fC (%)
     - 1 or less
     - 0.05
     - 0.51
     - 0.17
     - 0.02
     - 49%
     - mixed
   * - Baseline, no leakage (V)
     - 0.30 to 0.40
     - 0.355
     - 0.370
     - 0.340
     - 0.338
     - 8%
     - mixed
   * - Baseline shift after 0 to 1 uA (mV)
     - 20 or less
     - 0.24
     - 0.24
     - 0.11
     - 0.15
     - 99%
     - mixed
   * - Overshoot after the leakage step (%)
     - 20 or less
     - 0.0
     - 0.0
     - 15.5
     - 4.6
     - 23%
     - mixed
   * - Phase margin, code 0 / 15 (deg)
     - 55 or more
     - 90.8 / 89.1
     - 90.7 / 89.0
     - 90.1 / 88.5
     - 91.8 / 90.1
     - 61%
     - mixed
   * - Start-up settling to within 5 mV of the level at 6 ms (ms)
     - 5 or less
     - 0.07
     - 1.48
     - 4.28
     - 0.85
     - 14%
     - mixed
   * - Supply power (mW)
     - 4 or less
     - 2.47
     -
     -
     -
     - 38%
     - mixed
   * - Model rise time against the transistors (%)
     - 15 or less
     - 0.72
     - 1.08
     - 1.39
     - 0.92
     - 91%
     - model and mixed
   * - Code read back after a serial load
     - 3
     - 3
     - 3
     - 3
     - 3
     - 
     - mixed
   * - V(in) - vref, no leakage (mV)
     - 50 or more
     - 77.9
     - 87.6
     - 169.9
     - 77.9
     - 56%
     - mixed
   * - Recovery after 0 to 1 uA, to 20 mV (ms)
     - 5 or less
     - 1.34
     - 2.84
     - 2.73
     - 0.54
     - 43%
     - mixed
   * - Recovery after 1 uA to 0, to 20 mV (ms)
     - 5 or less
     - 2.36
     - 2.00
     - 1.34
     - 2.17
     - 53%
     - mixed
   * - Return 8 us after 2 fC / 30 fC (%)
     - 1 or less
     - 0.02 / 0.01
     - 0.15 / 0.34
     - 0.59 / 0.48
     - 0.04 / 0.02
     - 41%
     - mixed
   * - Baseline 20 us after four 30 fC pulses at 1 uA (mV)
     - 15 or less
     - 2.28
     - 3.09
     - 2.57
     - 1.69
     - 79%
     - mixed
   * - Start-up level at 6 ms against vref (mV)
     - 5 or less
     - 2.52
     - 3.74
     - **10.28**
     - 1.01
     - -106%
     - mixed
   * - Undershoot after 30 fC on 1 uA (mV)
     - 5 or less
     - **9.34**
     - **6.31**
     - **19.53**
     - **12.77**
     - -291%
     - mixed
   * - Pulse shape on 1 uA against none, 20 us (%)
     - 2 or less
     - **2.28**
     - **2.72**
     - **4.32**
     - **2.07**
     - -116%
     - mixed
   * - Largest trim step (%)
     - 2 or less
     - 1.81
     - 1.80
     - 1.92
     - 1.82
     - 4%
     - mixed

Every figure in this datasheet comes from that run unless its section names
another.

Over 8 fixed-seed mismatch samples at typ the baseline lies between 0.345
and 0.395 V and the gain error after trim is 0.75% or less. The spread of
the code-8 gain before trim is 0.32% (sigma over mean). Over 32 samples
(``make mismatch32``, ``doc/records.rst``) the baseline lies between 0.333
and 0.395 V with a sigma of 12.0 mV, the trimmed gain error is 0.77% or less
and INL 0.11% or less.

The stretch goals gate nothing. The rise time is 3.87 to 4.68 ns against the
stretch goal of 3 ns. ENC with 75 nA of leakage is 576 e- at typ, 1180 at
slow_hot, 2598 at slow_cold and 511 at fast_cold, against 500 e-. The gain at
code 8 before trim is 7.29 to 8.57 mV/fC, inside the stretch window of 7.04
to 8.96.

The locked corners pair slow MOS only with worst-case passives. On slow MOS
at 1.08 V with best-case passives, ``signoff run
signoff/herlume_slow_bcs.toml`` on the same commit gives an ENC of 253 e- at
-40 C and 277 e- at 27 C (source mixed), against the same limit of 350 e-.

The trim register is judged on its RTL and on its routed netlist, at no
corner of its own. Its self-checking testbench finds 0 failed checks in
31,384, its reset test leaves 0 outputs unknown, and the kit's stock
OpenROAD flow routes it with 0 violations, with a worst setup slack of
3.97 ns and a worst hold slack of 0.12 ns over its slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries with a 5% derate (``make logic`` and
``make flow``, on commit "Give the reasons for the flow's period in ps, hold
margin, fill cells and routing adjustment", and the same in the CI run
above).

Main curves
-----------

The output pulse for 20 fC at codes 0 and 15 at typ is shown with the
behavioural model's pulse on the same stimulus. The model's rise time is
within 0.8% of the transistors'. Its single reset time constant decays
faster over the first microsecond than the transistors' reset chain, which
acts as a distributed line.

.. image:: plot_pulse.png

ENC rises with the leakage's shot noise and with the loop's own noise at
its output current. Between 25 and 150 nA, depending on the corner, the
loop's second output path turns on and ENC rises steeply, to 4,004 to
4,504 e- at 200 nA. The sweep is ``make enc-leakage`` on the commit named
above (an estimate from ``.noise``, source mixed), and at 0 and 75 nA it
gives the ``noise`` bench's figures. At the 1 uA end of the leakage range
the noise is therefore far above the 350 e- that the specification states
with no leakage.

.. image:: plot_enc.png

The gain falls with the trim code by about 1.4 to 1.9% a step. The code that
brings a channel to 8.0 mV/fC lies between 2 (slow_hot) and 13 (fast_cold).

.. image:: plot_trim.png

After a leakage step from 0 to 1 uA, ``out`` rises to the upper clamp (0.71
to 0.83 V at 1 uA, the model bench's fit) while the loop ramps its current, then returns to the baseline.
After the step back to zero it falls to the lower clamp and returns the same
way.

.. image:: plot_leak.png

The plots are made by ``make datasheet-plots`` (``python3 -m
herlume.plots``) from the sign-off run above and, for the ENC plot, from
``make enc-leakage`` on the commit named above, and each plot names its
source in its corner.

Trim procedure
--------------

The gain must be trimmed on every channel, because the cap_cmim spread
alone moves it by 10%. ``python3 -m herlume.trim --tester ngspice`` trims a
simulated channel, and its ``Tester`` interface lets the same procedure run
on a production tester.

1. Shift the code in through ``sck`` and ``sdi``, MSB first, and pulse
   ``upd``.
2. Inject a calibrated charge of 20 fC into ``in`` and measure the step at
   ``out`` over its baseline. Inject it with the pixel, or a 3 pF capacitor
   in its place, connected to ``in``, because the gain at a code depends on
   the capacitance at ``in``. The ngspice tester injects through the APD
   model of 3 pF.
3. Search the code by successive approximation from code 8, then try the
   neighbouring code and keep the nearer one. A higher code gives a lower
   gain.
4. Stop with an error on a missing or garbled measurement, on a code out of
   range, or on a gain that does not fall as the code rises. A target
   outside the range returns the end code with a warning.

The search takes four codes. At the four corners it ends within 0.69% of
8.0 mV/fC.

Serial port
-----------

The register holds a 4-bit shift register and a 4-bit update latch.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Effect
   * - ``rst_n`` low
     - shift register to 0, code to 8, ``sdo`` low
   * - rising ``sck``
     - shift in ``sdi``, MSB first
   * - falling ``sck``
     - ``sdo`` takes the shift register's MSB
   * - ``upd`` high
     - the code follows the shift register

Because ``sdo`` changes on the falling edge, a daisy-chained register whose
clock arrives up to half a period late or early still takes the right bit.
The testbench runs two chained registers with the second clock 1 ns late and
1 ns early. Keep the register static while you measure pulses.

Start-up and preset
-------------------

Hold ``preset_n`` low while the supply and ``iref`` come up. It presets the
leakage loop's integrator near the standing current and its filter node to
``vref``. Release it 20 us or more after the supply and ``iref`` are up,
once ``in`` has charged to its operating point. ``rst_n`` resets only the
register and leaves the loop as it is, so a register reset during operation
does not disturb the baseline.

After a supply ramp of 10 us and the release of ``preset_n`` 20 us later,
``out`` settles within 5 mV of its final level in 0.07 to 4.3 ms, where
the final level is its level at the end of the 6 ms run. At slow_hot and
slow_cold ``out`` is then still moving toward its operating point. At
slow_cold the final level is 10.3 mV from ``vref`` after 6 ms, which misses
the project's own limit of 5 mV, because the fixed preset current there is
less than half the standing current at the release, while the bias is
still settling.

Leakage compensation
--------------------

The loop compares ``out`` with ``vref`` in a low-transconductance OTA,
integrates the error on a 30 pF cap_cmim, and drives a degenerated PMOS
device that sources current into ``in``, beside an NMOS sink described
below. The OTA's NMOS input pair passes
1/32 of each side's current, 0.1 to 0.4 nA, into a PMOS mirror, so every
branch under a nanoampere runs in PMOS devices, whose off current stays
near 10 pA even on fast silicon at 85 C. Its crossover is about 50 Hz at
the standing current and about 1 kHz at 1 uA (36 to 139 Hz and 753 to
2150 Hz over the corners, from the model bench's AC runs in the sign-off
run, on the schematic loop). Its range is 2.51 to 5.14 uA at the four
corners (the model bench's DC sweep in the same run). On fast silicon at
85 C, an operating point of the channel with 2.5 uA of leakage holds
``out`` within 2 mV of its level with none, at both supplies (a
development run, not part of CI). A clamp from ``out`` to
``in`` above the signal range carries the leakage while the loop acquires a
step, and a lower clamp holds ``in`` after a falling step. The upper clamp
is two PMOS devices in series. One conducts only with ``out`` above ``vref``
plus a resistor drop, the other only with ``out`` above a replica of the
input device's gate voltage plus about 0.2 V, so the clamp stays off at
rest where ``in`` sits far above ``vref``: it carries 0.22 nA or less at
rest at every combination of MOS corner, supply, temperature and passive
corner of the ranges, against 99 nA at ss, -40 C, 1.08 V with best-case
passives before the second device (a development operating-point deck,
not part of CI, leakage loop from its schematic and the other blocks
extracted). A help path acts
on the error behind a 30 us low-pass and is dead between about -15 and
+100 mV, so a signal pulse does not engage it.

The loop also sinks. A copy of the output device on the same gate, with 16
times its width over length, works against a bias of 17 nA (27 to 28 nA on
fast silicon at 85 C). Whatever part of the bias the copy does not carry is
mirrored into an NMOS sink from ``in`` to ``vss``, so the sink conducts
only while the output device carries less than about a sixteenth of the bias,
and the loop's net current stays a monotonic function of its integrator.
A 1 pF capacitor on the sink's gate keeps the mirror's noise out of the
shaping band. At the four sign-off corners the standing current through
the reset chain keeps ``in`` 78 to 170 mV above ``vref``, the output device
carries 8.5 to 19.6 nA and the sink only its off current, 0.06 nA or less.
On fast silicon at 85 C, V(in) - vref falls to 26 mV at 1.08 V and to
-6.8 mV at 1.32 V. There the output device carries 5.3 and 1.8 nA and the
sink 0.8 nA (its off current) and 6.0 nA (a development operating-point
deck, not part of CI, leakage loop from its schematic and the other blocks
extracted). The loop holds the baseline on 0 and 1 uA at both supplies: the
shift after the 1 uA step is 0.94 mV at 1.32 V and 0.97 mV at 1.08 V, and
the ENC is 312.8 and 301.0 e- (``signoff run
signoff/herlume_fast_hot.toml`` on the same commit, source mixed). On fast silicon with
worst-case passives, where V(in) - vref is -46 mV at 85 C and 1.08 V and
-45 mV at 27 C and 1.32 V, both leakage steps settle within 5 ms, and the
baseline there is ``vref``, 0.398 and 0.430 V, the second above the
baseline row's 0.40 V (``make crossings``,
``doc/records.rst``). A 30 fC pulse on 1 uA of leakage leaves an
undershoot of 6.3 to 19.5 mV, mostly from the reset chain's gate, which the
pulse kicks. These misses are listed in ``signoff/pending``.

Behavioural model
-----------------

``model/herlume.va`` is a continuous-time Verilog-A model of the channel for
system simulation, compiled by ``make model`` with OpenVAF into
``build/model/herlume.osdi``. Load it in ngspice with ``pre_osdi`` and
instantiate it as ``N`` element ``herlume_model`` with the terminals
``in``, ``out`` and ``vss``. Its trim code is the parameter ``code``. Take
its other parameters from the model bench at your corner (``signoff sim
signoff/herlume.toml model --corner NAME``), which writes them to
``model_parameters.json``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning and source
   * - ``cf_code0``, ``cf_code15``
     - feedback capacitance at codes 0 and 15, linear in between, fitted to
       the transistors' pulse height
   * - ``tau1_code*``, ``tau2_code*``
     - two closed-loop poles, fitted to the rising edge
   * - ``rf``
     - reset resistance, from the pulse's decay at code 0
   * - ``loop_hz``, ``rest_hz``
     - loop crossover at 1 uA and at the standing current, from AC runs
   * - ``range``, ``standing``
     - largest loop current and the standing current
   * - ``help_up_slew``, ``help_down_slew``
     - the loop current's mean slew after a rising and a falling 1 uA step
   * - ``upper_v``, ``lower_v`` and their ``_decade``
     - clamp levels at 1 uA and their volts per decade

The model follows the transistors' rise time within 1.7% at the four
corners. Its help slews at one mean rate, so it recovers from the rising
leakage step faster than the transistors and from the falling one slower
(``doc/records.rst``).

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - ``csa_core``
     - 162.7 x 157.0
     - 25,544
     - 477
   * - ``feedback_array``
     - 78.3 x 36.4
     - 2,848
     - 162 in all, 0.85 on Cf
   * - ``reset_fb``
     -
     - 153
     - 12.7
   * - ``reset_bias``
     -
     - 352
     - 20.4
   * - ``bias``
     -
     - 2,697
     - 129.6

Each block is drawn by its script in ``layout/`` from IHP's PCells, and
``signoff run`` on its own configuration (``signoff/csa_core.toml``,
``signoff/feedback_array.toml``, ``signoff/reset_fb.toml``) finds it DRC
clean and LVS matched. The areas and the extracted wiring in the table come
from those runs in the CI run above (``report.json`` of each configuration,
extracted layouts). Most of the core's area is the bias decoupling MIMs, which sit above the
devices. The trim units of the feedback array stand in one mirror-symmetric
row inside a ring of dummies, each above its own transmission gate. ``leak_comp`` is not drawn yet. Its capacitors alone take
about 33,700 um2 of cap_cmim. The layout plots are made by ``make plots``.

.. image:: layout_csa_core.png

.. image:: layout_feedback_array.png

Open items
----------

Every figure that is not met yet, and every part not built yet, stands in
``signoff/pending`` with its best figure. The main ones are the pulse
undershoot and shape on leakage, the start-up level at slow_cold, the
core's open-loop gain, the loop's behaviour on fast silicon with worst-case
passives at 27 C, the
baseline's spread over mismatch, and the layout of the leakage loop.
