# Herlume

Herlume is a one-channel charge-sensitive preamplifier hard macro for the avalanche photodiode (APD) readout of a PET detector, on IHP SG13G2. It integrates the charge of a 3 pF APD pixel on a trimmable cap_cmim feedback capacitance, so a charge drawn from `in` gives a positive step at `out` of 8.0 mV/fC after trim, on a baseline near 0.35 V. Its 10-90% rise time on the full detector carries the timing pick-off, and its noise is low enough for 511 keV energy measurement. A slow transconductor loop from `out` back to `in` supplies the detector's DC leakage of up to 1 uA and holds the baseline at its reference without touching the fast response. A 4-bit code in a small serial register trims the gain in production and switches the output compensation with it.

The channel runs from 1.08 to 1.32 V over -40 to 85 C. Every analog block is transistors (sg13_lv MOS, cap_cmim and rppd), simulated in ngspice, and the trim register runs in the same simulation through d_cosim and Icarus.

## Block diagram

```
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
```

| Block | File | Contents |
|---|---|---|
| `csa_core` | `cells/csa_core.sch`, `layout/csa_core.py` | Folded cascode: input NMOS M1 (1.5 mA), input cascode M3, PMOS fold source M4, low-current PMOS cascode M2 (150 uA), cascoded NMOS sink, dominant pole at `out`, bias decoupling |
| `feedback_array` | `cells/feedback_array.sch`, `layout/feedback_array.py` | Base Cf of two 5.59 um cap_cmim, binary trim bits of 1, 2 and 4 units of 1.53 um (about 4.0 fF drawn) and a least significant bit of two 1.64 um units in series (2.0 fF), whose middle node rests on the junctions of a minimum PMOS to `vdd`, a long-channel transmission gate and a clamp under every unit, CL bank of 10 to 80 fF switched by the same code, code inverters |
| `reset_fb` | `cells/reset_fb.sch`, `layout/reset_fb.py` | 11 triode NMOS units of W 0.15 um, L 10 um in series, each a separate instance, common gate `vgr` |
| `reset_bias` | `cells/reset_bias.sch`, `layout/reset_bias.py` | Diode-connected replica of one unit with its source at `vref`, fed by `irst`, which a matched mirror takes back out of `vref`, and three 0.15/6.6 um PMOS pseudo-resistors to `vgr` |
| `leak_comp` | `cells/leak_comp.sch` | OTA from `out` against `vref` with an NMOS split pair and a PMOS mirror, cap_cmim Miller integrator behind a PMOS second stage, two output paths into `in`, a sink from `in` through an NMOS mirror that a 16-fold copy of the output device steers, so that it conducts only while that device carries less than about a sixteenth of a 17 nA bias, an upper clamp from `out` to `in` of two PMOS devices in series, one gated from `vref` plus a resistor drop and one from a replica of the input device's gate voltage, a lower clamp with its threshold from a replica, dead-band help behind a 30 us low-pass (its 5.8 mm rppd in 21 segments, the first 36 um) with 5 nA keeping the positive help's mirror diode defined, power-on preset from `preset_n`; no logic inside the loop |
| `bias` | `cells/bias.sch`, `layout/bias.py` | Mirrors from the 10 uA `iref`, cascode gate voltages, `vref` from rppd, `ibc` and `irst`, pseudo-resistor filters on every line, the `vbp` filter with NMOS and PMOS stacks side by side |
| `trim_reg` | `rtl/trim_reg.sv` | 4-bit shift register (MSB first on rising `sck`), update latch transparent while `upd` is high, reset to code 8, `sdo` retimed on falling `sck` |

The top level `top/herlume.spice` instantiates the leaves. `herlume_analog` holds the analog blocks and brings the core output out on its own pin (`outc`) for the loop-gain bench; `herlume` joins it to `out` and adds the register.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `in` | analog in | APD cathode, DC-coupled; charge and leakage are drawn out of it |
| `out` | analog out | output on a baseline of 0.30 to 0.40 V, drives 0.5 pF |
| `iref` | current in | 10 uA reference current into the pin |
| `sck` | digital in | serial clock, data sampled on its rising edge |
| `sdi` | digital in | serial data, MSB first |
| `upd` | digital in | update: the code follows the shift register while high |
| `rst_n` | digital in | asserted low: register to code 8 |
| `preset_n` | digital in | asserted low at power-up: the leakage loop's integrator and low-pass held at their preset; release it 20 us or more after `vdd` and `iref` are up |
| `sdo` | digital out | serial data out for a daisy chain, changes on the falling edge of `sck` |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, ground |

## Results

The figures below come from `signoff run signoff/herlume.toml` on commit "Halve the length of the sink's copy of the loop's output device, so its gate loads vint a quarter as much, and run the steps bench at reltol 1e-4" (7.3 min on 8 cores, including the planted circuit faults and their clean copies; the register's rows are in the section on the trim register). The datasheet, `doc/datasheet.rst`, gives the same figures with their margins and its main curves. The core amplifier, the feedback array, the reset chain, the reset bias and the bias are simulated from their extracted layouts, and the leakage loop, which is not drawn, from its schematic, so signoff reports every row as met or missed on the schematic. The run leaves `build/signoff/herlume/spec/values.csv`. Each row names its bench, and `signoff/pending` lists every row that is not met yet, with its reason.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Gain at code 8, 20 fC | 6.8 to 9.2 mV/fC | 7.93 | 7.27 | 7.45 | 8.57 | `channel` |
| Code 3 read back after a serial load | 3 | 3 | 3 | 3 | 3 | `channel` |
| Baseline, no leakage | 0.30 to 0.40 V | 0.355 | 0.370 | 0.340 | 0.338 | `channel` |
| V(in) - vref, no leakage | 50 mV or more | 77.9 | 87.6 | 169.9 | 77.9 | `channel` |
| Rise time 10-90%, worse of codes 0 and 15 | 6 ns or less | 4.26 | 4.68 | 3.92 | 3.87 | `rise` |
| ENC, CR-RC2 200 ns, estimate from .noise | 350 e- or less | 288 | 267 | 238 | 307 | `noise` |
| ENC with 75 nA leakage (stretch) | 500 e- or less | **576** | **1180** | **2598** | **511** | `noise` |
| Gain error after trim (code chosen) | 2% or less | 0.64 (7) | 0.34 (2) | 0.40 (4) | 0.69 (13) | `trim` |
| Gain at code 8 before trim (stretch) | 7.04 to 8.96 mV/fC | 7.93 | 7.29 | 7.46 | 8.57 | `trim` |
| Largest trim step, Im(1/Z) at 1 MHz | 2% or less | 1.81 | 1.80 | 1.92 | 1.82 | `steps` |
| INL, code 0, 2 to 30 fC | 1% or less | 0.05 | 0.51 | 0.17 | 0.02 | `inl` |
| Baseline shift after the 1 uA leakage step | 20 mV or less | 0.24 | 0.24 | 0.11 | 0.15 | `leak` |
| Overshoot after the leakage step | 20% or less | 0.0 | 0.0 | 15.5 | 4.6 | `leak` |
| Recovery to 20 mV after the step | 5 ms or less | 1.34 | 2.84 | 2.73 | 0.54 | `leak` |
| Recovery to 20 mV after the step from 1 uA to zero | 5 ms or less | 2.36 | 2.00 | 1.34 | 2.17 | `fall` |
| Undershoot after 30 fC on 1 uA | 5 mV or less | **9.34** | **6.31** | **19.53** | **12.77** | `pulse` |
| Pulse shape on 1 uA against none, 20 us | 2% or less | **2.28** | **2.72** | **4.32** | **2.07** | `pulse` |
| Phase margin, code 0 / code 15 | 55 deg or more | 90.8 / 89.1 | 90.7 / 89.0 | 90.1 / 88.5 | 91.8 / 90.1 | `loop` |
| Start-up settling from zero to within 5 mV of the level at 6 ms (at slow_hot and slow_cold `out` is still moving toward its operating point then) | 5 ms or less | 0.07 | 1.48 | 4.28 | 0.85 | `startup` |
| Start-up level at 6 ms against vref | 5 mV or less | 2.52 | 3.74 | **10.28** | 1.01 | `startup` |
| Supply power | 4 mW or less | 2.47 |  |  |  | `power` |
| Model rise time against the transistors | 15% or less | 0.72 | 1.08 | 1.39 | 0.92 | `model` |
| Return 8 us after 2 fC / 30 fC | 1% or less | 0.02 / 0.01 | 0.15 / 0.34 | 0.59 / 0.48 | 0.04 / 0.02 | `reset` |
| Baseline 20 us after four 30 fC pulses at 1 uA | 15 mV or less | 2.28 | 3.09 | 2.57 | 1.69 | `burst` |

Bold figures miss their limit. The stretch rows (rise time 3 ns, ENC at 75 nA, gain before trim) gate nothing, and the rise time of 3.87 to 4.68 ns misses the 3 ns stretch goal. Over the 8 fixed-seed mismatch samples at typ (`channel` and `trim` benches) the baseline is 0.345 to 0.395 V and the trimmed gain error 0.75% or less. The benches that start from `.op` with the leakage loop at work (`leak`, `fall`, `burst`, `pulse`) run with `reltol=3e-4`, because at slow_cold the `.op` of the channel does not converge at 1e-5, and with shunts of 1 TOhm on every node, without which the code load at 200 ns stopped them with 'timestep too small' at one corner or another (see the design notes). No deck of the run needs ngspice's transient fallback except the model bench's DC sweep of the loop block at slow_cold (`loop.log`), whose first point, with `out` held at 0 V, falls back to the transient operating point. `make mismatch32`, `make crossings` and `make extracted` give the longer records in `doc/records.rst`.

The locked corners run fast MOS only at -40 C, where the leakage loop's devices leak least. `signoff run signoff/herlume_fast_hot.toml` runs the `leak` and `noise` benches on fast MOS at 85 C with best-case passives at both ends of the supply, in the same CI run. On the same commit as the table, with the same views (blocks extracted, leakage loop from its schematic), the baseline shift after the 1 uA step is 0.94 mV at 1.32 V and 0.97 mV at 1.08 V (20 mV or less), with no overshoot and a recovery of 1.04 and 0.96 ms, and the ENC is 312.8 e- at 1.32 V and 301.0 e- at 1.08 V (350 e- or less). It ends in SIGNOFF PASS.

The locked corners also pair slow MOS only with worst-case passives. With best-case passives `vref` sits lower while `in` stays at the input device's gate voltage, up to 232 mV above `vref` at ss, -40 C, 1.08 V. `signoff run signoff/herlume_slow_bcs.toml` runs the `noise` bench there and at ss, 27 C, 1.08 V, both with best-case passives, against the specification's ENC. On the same commit as the table, with the same views (blocks extracted, leakage loop from its schematic), it gives 253 e- at -40 C and 277 e- at 27 C (350 e- or less) and ends in SIGNOFF PASS.

## Behavioural model

`model/herlume.va` is a continuous-time Verilog-A model of the channel, compiled by `make model` with OpenVAF. It is a charge integrator with the reset time constant, two closed-loop poles, and a leakage loop with its crossover at rest and at 1 uA, its range, its large-signal help and its clamps. The `model` bench (`python3 -m herlume.model`) runs the transistor channel at the corner on the rise bench, an AC run of the loop, a DC sweep of the loop block and a leakage step, fits the model's parameters, writes them to `model_parameters.json`, and runs the model on the rise bench's stimulus. In the sign-off run of the results table the model's rise times agree with the transistors' within 1.7% at the four corners. `make model-linearity`, `make model-trains` and `make model-step` run the long records on the model, and `doc/records.rst` holds their results.

The planted fault `tests/faults/input_width_dropped.patch` enters the core's input device ten times too narrow and draws it to match, so LVS still matches and the extracted core carries the narrow device. The model's fitted poles move with the transistors, and the rise bench misses its row at typ (9.1 ns).

## Layout

The feedback array is drawn by `layout/feedback_array.py` from IHP's PCells (78.3 x 36.4 um). Its eight trim units stand in one row, mirror-symmetric about the middle (3 2 3 1 0 3 2 3), inside a ring of dummy units. Bit 0's second unit takes the ring slot below its first, the two share one bottom plate, and a minimum PMOS in an n-well island under them, with its drain and source on that node and its gate on `vdd`, holds the node at `vdd` through its junctions. Each unit drops its plate straight down into its own transmission gate and clamp, between `vss` shields at the column boundaries, so every unit is wired alike. The base capacitors stand one on each side, `in` runs on a TopMetal2 band along the row, and the code inverters, load switches and CL bank sit to the right of the gates. `signoff run signoff/feedback_array.toml` on commit "Widen the trim span to +/-13.4% with 1.53 um units and 1.64 um units for bit 0, and lighten the base to 5.59 um, so every crossing trims with a code to spare at each end" ends in SIGNOFF PASS: DRC clean, LVS matched, and the rows below met on the extracted array. The extraction adds 162 fF of wiring in all, and the drawn wiring adds 0.85 fF to Cf at typ (96.38 fF extracted against 95.53 fF on the schematic at code 0), against the 2 fF budget. `make plots` redraws `doc/layout_feedback_array.png` from the built layout.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Cf at code 0 (fF) | 85 to 110 | 96.4 | 105.8 | 105.7 | 87.0 |
| Cf at code 15 (fF) | 114 to 145 | 126.3 | 138.3 | 138.3 | 114.2 |
| Trim span (%) | +/-12 or more | +/-13.43 | +/-13.34 | +/-13.34 | +/-13.55 |
| Plate time constant (ns) | 0.3 or less | 0.094 | 0.181 | 0.277 | 0.044 |
| Largest step of Cf, block bench (%) | | 2.08 | 2.07 | 2.08 | 2.10 |
| Load on `out` beside Cf, codes 0 / 15 (fF) | | 47 / 253 | 48 / 267 | 48 / 266 | 47 / 239 |
| Largest step of the channel, `steps` bench (%) | 2 or less | 1.81 | 1.80 | 1.92 | 1.82 |

The channel's steps come from the `steps` bench in the CI run of the results table, on the extracted core, as the feedback capacitance from the imaginary part of 1/Z at each code. There the channel bench gives 7.93 mV/fC at code 8 at typ, and the rise bench 4.68 ns at slow_hot.

The reset chain is drawn by `layout/reset_fb.py` (11.9 x 12.9 um). Its 11 units lie in rows 1 um apart and are linked end to end as a serpentine, with `in` at the lower left and `out` at the upper right, and their gates join on a Metal2 spine. `signoff run signoff/reset_fb.toml` finds it DRC clean and LVS matched, and the extraction adds 12.7 fF of wiring, almost all of it from `vgr` to `vss`, and nothing from `out` to `in`. `make plots` also redraws `doc/layout_reset_fb.png`.

The chain's gate bias is drawn as two blocks of its own. `layout/reset_bias.py` (31.7 x 11.1 um) places the PMOS mirror MP1, MP0, MP2 with the diode in the middle, the NMOS sink MS0 and MS1 side by side, the replica unit XMREP beside them, and the three PMOS filter units on `vgr` as a serpentine right of the replica. `layout/bias.py` places the NMOS mirror from `vbn` in one row with its cascodes above it, the PMOS mirror from `pd` in a row under the `vdd` rail, and the cascode replica MP2 (a short diode from `vdd` that sets `vcp`) and the `vref` cascode MP4C between them. Metal2 tracks in the channels between the rows carry the nets, the pseudo-resistor filters stand as serpentines at the right (the line from `pd` to `vbp` has an NMOS stack beside its PMOS one, joined over Metal3), and the four rppd resistors lie as straight bars under the `vss` rail with Metal3 risers up to their nets. Both blocks tie the substrate along the `vss` rail and the well along the `vdd` rail. `make plots` redraws `doc/layout_reset_bias.png` and `doc/layout_bias.png`.

`signoff run signoff/reset_fb.toml` finds all three blocks DRC clean and LVS matched, and simulates the chain's row on their extracted netlists at the four corners.

| Block | Area | Extracted wiring |
|---|---|---|
| `reset_fb` | 153.3 um2 | 12.7 fF |
| `reset_bias` | 352.2 um2 | 20.4 fF |
| `bias` | 2697.0 um2 | 129.6 fF |

The row takes Rf seen from `out` with `in` held at 0.45 V, on the channel's bias with `iref` of 10 uA. On the extracted blocks it is 5.67 MOhm at typ, 8.93 MOhm at slow_hot, 8.35 MOhm at slow_cold and 3.48 MOhm at fast_cold (CI run of the results table), inside the window of 3 to 13.3 MOhm, so the row is met. These equal the schematic figures to three digits, because the extraction adds only capacitance and the row is taken at 1 mHz.

The core amplifier is drawn by `layout/csa_core.py` (162.7 x 157.0 um, most of it the bias decoupling MIMs, which sit above the devices). The devices stand in three rows in the order of the current, the NMOS row over the `vss` rail and the two halves of the fold source M4 under the `vdd` rail, and `in` leaves M1's gate strap on the left, away from `out` on the right. `signoff run signoff/csa_core.toml` finds it DRC clean and LVS matched and simulates the extracted core at the four corners. The extraction adds 477 fF of wiring capacitance in all, 19.7 fF on `in`, none from `out` to `in`, and 116 fF on the fold node `fc`. Its open-loop gain misses the 66 dB budget (see `signoff/pending`). `make plots` redraws `doc/layout_csa_core.png`.

The channel configuration `signoff/herlume.toml` gives every drawn block its layout, so every channel row simulates the extracted core, feedback array, reset chain, reset bias and bias, and only the leakage loop, which is not drawn, from its schematic. Magic extracts each of the core's 250 fingers as a device of its own, which made a channel bench two to three times slower. `make merged` therefore writes the core's extracted netlist with each group of parallel fingers as one finger repeated with `m` (`herlume/fingers.py`), and both `signoff/csa_core.toml` and `signoff/herlume.toml` simulate that netlist, which signoff matches against the schematic. It gives the core's open-loop gain and unity-gain frequency of Magic's own netlist exactly, and the rise within 0.5%. `make extracted` runs every channel bench on Magic's own netlist, finger by finger (`-D core_netlist=`).

## Trim register

The register in `rtl/trim_reg.sv` is simulated in Icarus and placed and routed by the kit's stock OpenROAD flow. Its testbench (`tests/logic/trim_reg_tb.sv`) runs two registers in a daisy chain against a model of the chain, with the second register clocked 1 ns after the first and then 1 ns before it. Each run covers reset, a reset in the middle of a frame, an 8-bit chain load read back from both codes and from `sdo`, an update after the frame, an update while shifting, 16 back-to-back frames and 2000 random steps from a fixed seed. The reset test (`tests/logic/trim_reg_reset_tb.sv`) starts with every input unknown, asserts `rst_n` while the other inputs stay unknown or toggle, and counts the output bits that are X or Z in reset, after release with `upd` low and after an update with `sck` idle.

In synthesis the update latch is built from the kit's reset latches (`sg13g2_dlhrq_1`). Yosys folds a behavioural latch reset into the enable, and releasing `rst_n` with `upd` low then races the closing enable against the data of `code[3]`. Simulation keeps the behavioural latch, and the flow runs the routed netlist on both benches with the kit's cell models.

`flow/run.sh` runs the flow on 2 threads in `build/flow` in under a minute and takes its figures from the flow's own reports through `herlume/flow_report.py`. The constraints in `flow/trim_reg.sdc` give each one its reason. They are summarised below.

| Constraint | Value | Reason |
|---|---|---|
| `sck` | 100 ns | the tester's serial timing in `herlume/serial.py`, loaded once per trim |
| `upd` | clock of its own, high from 25 to 75 ns | it opens the latches, and the tester keeps it three quarters of a period from the rising edges |
| `sdi` | 5 ns after the falling edge of `sck` | tester, or the register before in a daisy chain with 1 ns of skew |
| `sdo` | out within 5 ns of the falling edge | the budget of the next register's `sdi` |
| `rst_n` | timed through the clear arcs, recovery and removal checked | the tester moves it only while `sck` is idle |
| `code` | 25 ns | no capture clock, it sets analog switches |
| Derate | 0.95 early, 1.05 late | the specification's 5% |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the kit's libraries |

The figures below come from `make logic` and `make flow` on commit "Drop the pending rows of the trim register's bench, reset test, flow and logic fault, which now run".

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Failed checks in the testbench (31384 checks) | 0 | 0 | `logic` |
| Output bits unknown after reset | 0 | 0 | `logic` |
| Violations after detailed routing | 0 | 0 | `flow` |
| Worst setup slack, slow / fast | 0 ns or more | 3.973 / 4.551 ns | `flow` |
| Worst hold slack, slow / fast | 0 ns or more | 0.287 / 0.120 ns | `flow` |

The worst setup path is `sdo` against its 5 ns budget, and the worst hold path runs between two stages of the shift register at the fast corner. The planted fault `tests/faults/sdo_rising_edge.patch` takes `sdo` straight from the last shift stage, and the testbench catches it with 5044 failed checks.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus library for d_cosim, xschem, KLayout, Icarus Verilog, Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, OpenVAF, Python 3 with numpy and pytest (and matplotlib for `make datasheet-plots`), and `signoff`, the project's sign-off tool. The IP is signed off only when the last line of `signoff run` on each configuration in `signoff/` reads SIGNOFF PASS. Until then open items are listed in `signoff/pending`.

Run the channel bench at the typical corner, which prints its figures:

```
make channel
```

Run the trim register's testbench and reset test, or its flow, which print their figures:

```
make logic
make flow
```

Run the tests, pytest first and then `signoff run` on every configuration in `signoff/`:

```
make test
```

`make` builds the netlists under `build/netlist/`, the register's Icarus image and its d_cosim view under `build/cosim/`, the tester pin sources of the benches under `build/stimuli/`, the drawn layouts under `build/layout/`, the core's extracted netlist with its fingers merged under `build/merged/`, and the compiled channel model under `build/model/`.

The records too long for CI are make targets, and `doc/records.rst` holds their results: `make mismatch32`, `make crossings` and `make extracted` on the transistors, `make model-linearity`, `make model-trains` and `make model-step` on the model, and `make enc-leakage` for ENC against leakage. `make datasheet-plots PLOT_SOURCE="..."` redraws the datasheet's plots from the last `signoff run signoff/herlume.toml` and `make enc-leakage`, and `make plots` the layout plots.

On a clean clone of commit "Keep every sub-nanoampere branch of the leakage loop's OTA in PMOS devices and bleed in on hot fast silicon, so the loop holds the baseline on fast MOS at 85 C" with an empty HOME, `.ci/run` (which calls `make test`) took 5.4 min on 8 cores. pytest passed 362 tests, the four planted faults were caught, and the run ended SIGNOFF OPEN for `csa_core` and `herlume` (on the rows in `signoff/pending`) and SIGNOFF PASS for `feedback_array`, `herlume_fast_hot` and `reset_fb`.

## Trim procedure

`python3 -m herlume.trim --tester ngspice` trims a channel. It loads each code through the serial port, reads it back from the array, fires a calibrated 20 fC charge, and measures the output step over its baseline. The charge is injected with the pixel, or a 3 pF capacitor in its place, connected to `in`, because the gain at a code depends on the capacitance at `in`; the ngspice tester injects through the APD model of 3 pF. The search is a successive approximation from code 8, followed by a check of the neighbouring code, and keeps the nearer. It stops with an error on a missing or garbled measurement, a code out of range, or a gain that does not fall as the code rises. A target outside the trim range returns the end code and says so. The tester interface is `herlume.trim.Tester`, so the same procedure runs against a production tester.
