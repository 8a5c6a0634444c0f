# Datasheet plots from a sign-off run

from __future__ import annotations

import argparse
import os
import re
import sys

import numpy as np

from herlume import measure
from herlume.bench import RecordError, read_impedances, read_record, vector

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"typ": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
WIDTH, HEIGHT = 5.0, 3.2


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def bench_folder(run, bench, corner):
    folder = os.path.join(run, bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder, run signoff on signoff/herlume.toml first")
    return folder


def printed_figures(folder):
    """Figures printed as 'name = number' by a bench's deck and its post script."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise PlotError(f"{path}: no run log")
    figures = {}
    for name in ("run.log", "post.log"):
        if not os.path.exists(os.path.join(folder, name)):
            continue
        with open(os.path.join(folder, name)) as handle:
            for line in handle:
                match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def new_figure(plt, title):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=110)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def finish(figure, axes, xlabel, ylabel, path, source):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.legend(fontsize=7)
    save(figure, path, source)


def save(figure, path, source):
    figure.text(0.01, 0.005, f"made by python3 -m herlume.plots from {source}", fontsize=5,
                color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    print(f"plots: wrote {path}", flush=True)


# output pulse at codes 0 and 15, transistors and model


def pulse(plt, run, output, source):
    folder = bench_folder(run, "model", "typ")
    transistors = read_record(os.path.join(folder, "rise_transistors.txt"))
    model = read_record(os.path.join(folder, "rise_model.txt"))
    figure, axes = new_figure(plt, "Output pulse, 20 fC, typ")

    def trace(record, name, start, **style):
        time, out = vector(record, "time"), vector(record, name)
        level = measure.baseline(time, out, start, 0.2e-6)
        inside = (time >= start - 20e-9) & (time <= start + 2e-6)
        axes.plot((time[inside] - start) * 1e9, (out[inside] - level) * 1e3, **style)

    for code, start, colour in ((0, 4e-6, "tab:blue"), (15, 16e-6, "tab:red")):
        trace(transistors, "v(out)", start, color=colour, label=f"code {code}, transistors")
        trace(model, f"v(out{code})", start, color=colour, linestyle="--", linewidth=0.8,
              label=f"code {code}, model")
    axes.set_xscale("symlog", linthresh=50)
    finish(figure, axes, "time after the charge (ns)", "out over baseline (mV)",
           os.path.join(output, "plot_pulse.png"), source)


# ENC against leakage at the four corners


def enc(plt, records, output, source):
    figure, axes = new_figure(plt, "ENC against leakage, CR-RC2 200 ns, estimate from .noise")
    for corner in CORNERS:
        figures = printed_figures(bench_folder(records, "enc_leakage", corner))
        points = sorted((int(match.group(1)), value) for name, value in figures.items()
                        if (match := re.fullmatch(r"enc_(\d+)na_e", name)))
        if len(points) < 2:
            raise PlotError(f"enc_leakage at {corner} printed {len(points)} points")
        leakage, values = zip(*points)
        axes.plot(leakage, values, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(350, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(500, color="grey", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    finish(figure, axes, "leakage (nA)", "ENC (e- rms)", os.path.join(output, "plot_enc.png"),
           source)


# trim transfer: gain against code


def trim(plt, run, output, source):
    figure, axes = new_figure(plt, "Gain against trim code")
    for corner in CORNERS:
        frequency, impedances = read_impedances(os.path.join(bench_folder(run, "steps", corner), "steps.txt"))
        gains = 1.0 / measure.feedback_capacitance(frequency, impedances)
        channel = printed_figures(bench_folder(run, "channel", corner))
        if "gain_mv_fc" not in channel:
            raise PlotError(f"the channel bench at {corner} printed no gain_mv_fc")
        axes.plot(range(16), channel["gain_mv_fc"] * gains / gains[8], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.axhline(8.0, color="grey", linestyle=":", linewidth=0.8)
    finish(figure, axes, "trim code", "gain (mV/fC)", os.path.join(output, "plot_trim.png"),
           source)


# leakage steps, 0 to 1 uA and back


def leak(plt, run, output, source):
    figure, (rising, falling) = plt.subplots(1, 2, figsize=(WIDTH * 1.4, HEIGHT), dpi=110,
                                             sharey=True)
    for axes, bench, title in ((rising, "leak", "leakage 0 to 1 uA"),
                               (falling, "fall", "leakage 1 uA to 0")):
        for corner in CORNERS:
            record = read_record(os.path.join(bench_folder(run, bench, corner), f"{bench}.txt"))
            time, out = vector(record, "time"), vector(record, "v(out)")
            # skip the code load at 0.2 us
            shown = time >= 50e-6
            axes.plot(time[shown] * 1e3, out[shown], color=COLOURS[corner], linewidth=0.8,
                      label=corner)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time (ms)", fontsize=8)
        axes.tick_params(labelsize=8)
        axes.grid(True, linewidth=0.3)
    rising.set_ylabel("out (V)", fontsize=8)
    rising.legend(fontsize=7)
    save(figure, os.path.join(output, "plot_leak.png"), source)


PLOTS = {"pulse": pulse, "enc": enc, "trim": trim, "leak": leak}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m herlume.plots",
                                     description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("run", help="the run's spec folder, for example build/signoff/herlume/spec")
    parser.add_argument("records", help="the spec folder of the ENC record, from make enc-leakage")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--source", required=True, help="the run, as the plots name it")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.output, exist_ok=True)
    try:
        for name in args.only or PLOTS:
            folder = args.records if name == "enc" else args.run
            PLOTS[name](plt, folder, args.output, args.source)
    except (PlotError, RecordError, measure.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
