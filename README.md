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
| `csa_core` | `cells/csa_core.sch` | Folded cascode: input NMOS M1 (1.5 mA), input cascode M3, PMOS fold source M4, low-current PMOS cascode M2 (150 uA), cascoded NMOS sink, dominant pole at `out`, bias decoupling |
| `feedback_array` | `cells/feedback_array.sch` | Base Cf and binary trim capacitors of 2, 4, 8 and 16 fF switched by long-channel transmission gates, CL bank switched by the same code, code inverters |
| `reset_fb` | `cells/reset_fb.sch` | 14 triode NMOS units of W 0.15 um, L 10 um in series, about 10 MOhm |
| `reset_bias` | `cells/reset_bias.sch` | Diode-connected replica of one unit with its source at `vref`, fed by `irst`, which a matched mirror takes back out of `vref` |
| `leak_comp` | `cells/leak_comp.sch` | OTA from `out` against `vref`, cap_cmim integrator, long output device into `in`, large-signal boost, power-on preset, clamp from `out` to `in` |
| `bias` | `cells/bias.sch` | Mirrors from the 10 uA `iref`, cascode gate voltages, `vref` from rppd, `ibc` and `irst`, pseudo-resistor filters on every line |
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

All figures below come from the schematic netlists (no layout is drawn yet), in `signoff run signoff/herlume.toml`, whose runs leave `build/signoff/herlume/spec/values.csv`. Each row names its bench. `signoff/pending` lists every row that is not met yet, with its reason.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Gain at code 8, 20 fC | 6.8 to 9.2 mV/fC | 7.87 | 7.25 | 7.45 | 8.51 | `channel` |
| Code 3 read back after a serial load | 3 | 3 | 3 | 3 | 3 | `channel` |
| Baseline, no leakage | 0.30 to 0.40 V | 0.372 | 0.381 | 0.375 | 0.362 | `channel` |
| Rise time 10-90%, worse of codes 0 and 15 | 6 ns or less | 4.72 | 5.33 | 4.54 | 4.13 | `rise` |
| ENC, CR-RC2 200 ns, estimate from .noise | 350 e- or less | 243 | 236 | 193 | 252 | `noise` |
| ENC with 75 nA leakage (stretch) | 500 e- or less | 700 | 745 | | 623 | `noise` |
| Gain error after trim (code chosen) | 2% or less | 0.12 (7) | 0.73 (3) | 0.36 (4) | 0.50 (12) | `trim` |
| Gain at code 8 before trim (stretch) | 7.04 to 8.96 mV/fC | 7.87 | 7.28 | 7.47 | 8.50 | `trim` |
| INL, code 0, 2 to 30 fC | 1% or less | 0.075 | 0.40 | 0.17 | 0.005 | `inl` |
| Baseline shift after the 1 uA leakage step | 20 mV or less | 0.41 | 3.6 | not held | 0.09 | `leak` |
| Overshoot after the leakage step | 20% or less | 12.3 | 8.0 | | 7.5 | `leak` |
| Recovery to 20 mV after the step | 5 ms or less | 0.31 | 0.54 | | 0.16 | `leak` |
| Phase margin, code 0 / code 15 | 55 deg or more | 90.7 / 89.3 | 90.7 / 89.2 | 89.5 / 88.3 | 91.2 / 89.7 | `loop` |
| Start-up settling from zero | 5 ms or less | 0.71 | 1.46 | 1.06 | 0.40 | `startup` |
| Start-up final level against vref | 5 mV or less | 1.1 | 4.1 | 0.7 | 0.6 | `startup` |
| Supply power | 4 mW or less | 2.34 | | | | `power` |
| Return 8 us after 2 fC / 30 fC | 1% or less | 0.45 / 0.30 | 1.12 / 1.25 | 0.25 / 0.79 | 0.43 / 0.26 | `reset` |
| Baseline 20 us after four 30 fC pulses at 1 uA | 15 mV or less | 0.06 | 0.85 | not held | 0.001 | `burst` |

Over 8 fixed-seed mismatch samples at typ (`channel` and `trim` benches), samples 1 to 7 give a baseline of 0.363 to 0.391 V and a trimmed gain error of 0.64% or less. In sample 8 the operating-point search lands in a state with the bias and the leakage loop off, so that sample has no valid figure. At slow_cold the leakage loop cannot source 1 uA, so the `leak` and `burst` benches find the output clipped ("not held"). The ENC with 75 nA at slow_cold comes out at 8 e-, which is not a credible figure, and is left out.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus library for d_cosim, xschem, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The IP is signed off only when the last line of `signoff run` on each configuration in `signoff/` reads SIGNOFF PASS. Until then open items are listed in `signoff/pending`.

Run the channel bench at the typical corner, which prints its figures:

```
make channel
```

Run the tests, pytest first and then `signoff run` on every configuration in `signoff/`:

```
make test
```

`make` builds the netlists under `build/netlist/`, the register's Icarus image and its d_cosim view under `build/cosim/`, and the tester pin sources of the benches under `build/stimuli/`.

## Trim procedure

`python3 -m herlume.trim --tester ngspice` trims a channel. It loads each code through the serial port, reads it back from the array, fires a calibrated 20 fC charge, and measures the output step over its baseline. The search is a successive approximation from code 8, followed by a check of the neighbouring code, and keeps the nearer. It stops with an error on a missing or garbled measurement, a code out of range, or a gain that does not fall as the code rises. A target outside the trim range returns the end code and says so. The tester interface is `herlume.trim.Tester`, so the same procedure runs against a production tester.
