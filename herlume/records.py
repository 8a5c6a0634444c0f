# Long records on the Verilog-A channel model

from __future__ import annotations

import argparse
import json
import os
import sys

import numpy as np

from herlume import measure
from herlume.bench import RecordError, read_record, vector
from herlume.model import OSDI, ROOT, ModelError, model_card, run_ngspice

CODES = range(16)

# linearity: one pulse every 10 us, about eight reset time constants apart
LINEARITY_CHARGES = (1, 2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60)
LINEARITY_SPACING = 10e-6
LINEARITY_FIRST = 10e-6
SIGNAL_RANGE = (2, 30)

# pulse trains: 20 fC every 2 us, with no leakage and on 1 uA
TRAIN_CHARGE = 20
TRAIN_PULSES = 20
TRAIN_SPACING = 2e-6
TRAIN_FIRST = 20e-6

# leakage step from 0 to 1 uA and back, 20 ms
STEP_UP = 1e-3
STEP_DOWN = 11e-3
STEP_STOP = 21e-3
STEP_BAND = 20e-3

HEADER = """\
Herlume model record, {title}
.option num_threads=1 method=gear reltol=1e-4
.include {root}/benches/apd.spice

{cards}
"""

CONTROL = """
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {largest:g}
wrdata {record} {vectors}
.endc
.end
"""


def load_parameters(path):
    if not os.path.exists(path):
        raise ModelError(f"{path}: no model parameters, run the model bench first")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON: {error}") from None


def pulse_sources(name, node, charges, first, spacing):
    return [f"i{name}_{index} {node} 0 pulse(0 {charge * 1e-15 / 1e-9:g} "
            f"{first + index * spacing:g} 0.1n 0.1n 0.9n 1)"
            for index, charge in enumerate(charges)]


# linearity at every code


def linearity(parameters, workdir):
    lines = [model_card(f"herlume_code{code}", parameters, code) for code in CODES]
    for code in CODES:
        lines += [f"n{code} in{code} out{code} 0 herlume_code{code}",
                  f"cdet{code} in{code} 0 3p", f"cnext{code} out{code} 0 0.5p"]
        lines += pulse_sources(f"q{code}", f"in{code}", LINEARITY_CHARGES,
                               LINEARITY_FIRST, LINEARITY_SPACING)
    stop = LINEARITY_FIRST + len(LINEARITY_CHARGES) * LINEARITY_SPACING
    deck = HEADER.format(title="linearity", root=ROOT, cards="\n".join(lines))
    deck += CONTROL.format(osdi=OSDI, step=2e-9, stop=stop, largest=20e-9, record="linearity.txt",
                           vectors=" ".join(f"v(out{code})" for code in CODES))
    run_ngspice("linearity.spice", deck, workdir)
    record = read_record(os.path.join(workdir, "linearity.txt"))
    time = vector(record, "time")

    rows = []
    for code in CODES:
        out = vector(record, f"v(out{code})")
        peaks = []
        for index, charge in enumerate(LINEARITY_CHARGES):
            start = LINEARITY_FIRST + index * LINEARITY_SPACING
            peaks.append(measure.peak_over_baseline(time, out, start, 0.5e-6, start + 0.5e-6))
        inside = [index for index, charge in enumerate(LINEARITY_CHARGES)
                  if SIGNAL_RANGE[0] <= charge <= SIGNAL_RANGE[1]]
        range_inl = measure.inl_percent([LINEARITY_CHARGES[i] for i in inside],
                                        [peaks[i] for i in inside])
        full_inl = measure.inl_percent(LINEARITY_CHARGES, peaks)
        gain = peaks[LINEARITY_CHARGES.index(20)] * 1e3 / 20
        rows.append((code, gain, range_inl, full_inl, max(peaks) * 1e3))
    return rows


# pulse trains with and without leakage


def trains(parameters, workdir):
    lines = [model_card("herlume_code8", parameters, 8)]
    for name, leakage in (("quiet", 0), ("leaky", 1e-6)):
        lines += [f"n{name} in_{name} out_{name} 0 herlume_code8", f"cdet_{name} in_{name} 0 3p",
                  f"cnext_{name} out_{name} 0 0.5p", f"ileak_{name} in_{name} 0 dc {leakage:g}"]
        lines += pulse_sources(f"q{name}", f"in_{name}", [TRAIN_CHARGE] * TRAIN_PULSES,
                               TRAIN_FIRST, TRAIN_SPACING)
    stop = TRAIN_FIRST + TRAIN_PULSES * TRAIN_SPACING + 30e-6
    deck = HEADER.format(title="pulse trains", root=ROOT, cards="\n".join(lines))
    deck += CONTROL.format(osdi=OSDI, step=2e-9, stop=stop, largest=20e-9, record="trains.txt",
                           vectors="v(out_quiet) v(out_leaky)")
    run_ngspice("trains.spice", deck, workdir)
    record = read_record(os.path.join(workdir, "trains.txt"))
    time = vector(record, "time")

    rows = []
    for name in ("quiet", "leaky"):
        out = vector(record, f"v(out_{name})")
        before = measure.baseline(time, out, TRAIN_FIRST, 5e-6)
        heights = []
        for index in range(TRAIN_PULSES):
            start = TRAIN_FIRST + index * TRAIN_SPACING
            top = np.max(out[(time >= start) & (time <= start + 0.3e-6)])
            heights.append((top - before) * 1e3)
        last = TRAIN_FIRST + TRAIN_PULSES * TRAIN_SPACING
        after = float(np.interp(last + 25e-6, time, out))
        rows.append((name, before, heights[0], heights[-1], (after - before) * 1e3))
    return rows


# leakage step over 20 ms


def leakage_step(parameters, workdir):
    lines = [model_card("herlume_code8", parameters, 8),
             "nstep in out 0 herlume_code8", "cdet in 0 3p", "cnext out 0 0.5p",
             f"ileak in 0 pwl(0 0 {STEP_UP:g} 0 {STEP_UP + 1e-6:g} 1u "
             f"{STEP_DOWN:g} 1u {STEP_DOWN + 1e-6:g} 0)"]
    deck = HEADER.format(title="leakage step", root=ROOT, cards="\n".join(lines))
    deck += CONTROL.format(osdi=OSDI, step=1e-6, stop=STEP_STOP, largest=2e-6, record="step.txt",
                           vectors="v(out)")
    run_ngspice("step.spice", deck, workdir)
    record = read_record(os.path.join(workdir, "step.txt"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    before = measure.baseline(time, out, STEP_UP, 0.5e-3)

    rows = []
    for name, start, stop in (("rising", STEP_UP, STEP_DOWN), ("falling", STEP_DOWN, STEP_STOP)):
        inside = (time >= start) & (time <= stop)
        window_time, window_out = time[inside], out[inside]
        # a step that has not settled by the end of its window is a result too
        if abs(window_out[-1] - before) > STEP_BAND:
            settle = "not settled"
        else:
            settle = measure.settling_time(window_time, window_out, start, STEP_BAND,
                                           final=before) * 1e3
        peak = float(np.max(np.abs(window_out - before)))
        end_shift = float(np.interp(stop, time, out) - before)
        rows.append((name, peak * 1e3, settle, end_shift * 1e3))
    return rows


RECORDS = {"linearity": linearity, "trains": trains, "step": leakage_step}

TABLES = {
    "linearity": ("code", "gain at 20 fC (mV/fC)", "INL 2 to 30 fC (%)", "INL 1 to 60 fC (%)",
                  "peak at 60 fC (mV)"),
    "trains": ("leakage", "baseline (V)", "first pulse (mV)", "last pulse (mV)",
               "baseline 25 us after (mV)"),
    "step": ("step", "largest excursion (mV)", "back within 20 mV (ms)", "shift at end (mV)"),
}


def format_row(row):
    return " | ".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m herlume.records",
                                     description="Run a long record on the channel model.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("parameters", help="model_parameters.json from the model bench")
    parser.add_argument("workdir", help="folder for the decks, records and the table")
    args = parser.parse_args(argv)

    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    print(f"records: {args.record} on {args.parameters}", flush=True)
    try:
        rows = RECORDS[args.record](load_parameters(args.parameters), workdir)
    except (ModelError, RecordError, measure.WaveformError) as error:
        print(f"records: {args.record} failed: {error}", file=sys.stderr)
        return 1
    table = [" | ".join(TABLES[args.record])] + [format_row(row) for row in rows]
    with open(os.path.join(workdir, f"{args.record}.md"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
