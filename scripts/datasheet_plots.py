#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of one signoff run of signoff/weatherband.toml.

    python3 scripts/datasheet_plots.py build/signoff/weatherband/spec doc "CI run of COMMIT"

writes doc/plot_transfer.png, doc/plot_inl.png, doc/plot_amplitude.png and doc/plot_wakeup.png, each
naming the run in its title.
"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PERIOD_CODE = re.compile(r"^# period (\S+) ns code (\d+)$")
CODES = re.compile(r"^# codes ((?:\d+ ?)+)$")
AMPLITUDES_MV = {"amplitude": (100, 300, 600), "amplitude_low": (50, 100)}


class PlotError(Exception):
    pass


def text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def transfer_codes(spec, corner):
    found = [PERIOD_CODE.match(line) for line in text(os.path.join(spec, "transfer", corner, "post.log")).splitlines()]
    points = [(float(match.group(1)), int(match.group(2))) for match in found if match]
    if len(points) < 2:
        raise PlotError(f"no codes in transfer's post.log at {corner}")
    return points


def amplitude_codes(spec, bench, corner):
    found = [CODES.match(line) for line in text(os.path.join(spec, bench, corner, "post.log")).splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PlotError(f"no codes in {bench}'s post.log at {corner}")
    codes = [int(code) for code in found[0].group(1).split()]
    if len(codes) != len(AMPLITUDES_MV[bench]):
        raise PlotError(f"{len(codes)} codes in {bench}'s post.log at {corner}")
    return codes


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_transfer(spec, out, run):
    figure, axes = plt.subplots(figsize=(6, 4))
    sweep = measure.read_sweep(os.path.join(spec, "model_inl", "tt", "codes.txt"))
    axes.plot([period for period, _, _ in sweep], [code for _, code, _ in sweep], color="0.6", lw=1,
              label="model at tt, offset left at 0")
    for corner, marker in zip(CORNERS, "osd"):
        points = transfer_codes(spec, corner)
        axes.plot(*zip(*points), marker, label=f"transistors, {corner}")
    axes.set_xlabel("carrier period (ns)")
    axes.set_ylabel("code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "plot_transfer.png"), f"Code against period ({run})")


def plot_inl(spec, out, run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = "tt" if corner == "tt" else f"{corner}_sample_1"
        sweep = measure.read_sweep(os.path.join(spec, "model_inl", folder, "codes.txt"))
        transitions = measure.code_transitions(sweep)
        slope, intercept = measure.best_fit(transitions)
        codes = [code for code, _ in transitions]
        errors = [(period - (slope * code + intercept)) / slope for code, period in transitions]
        label = "tt, nominal" if corner == "tt" else f"{corner}, sample 1"
        axes.plot(codes, errors, lw=0.8, label=label)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "plot_inl.png"), f"Model INL over 2048 periods from 0.5 to 4 ns ({run})")


def plot_amplitude(spec, out, run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, marker in zip(CORNERS, "osd"):
        points = []
        for bench, amplitudes in AMPLITUDES_MV.items():
            points += zip(amplitudes, amplitude_codes(spec, bench, corner))
        points.sort()
        axes.plot(*zip(*points), marker + "-", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("2.0 GHz carrier at RFIN (mV peak)")
    axes.set_ylabel("code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "plot_amplitude.png"), f"Code against amplitude ({run})")


def plot_wakeup(spec, out, run, supply=1.2):
    names, rows = measure.read_waveform(os.path.join(spec, "wakeup", "tt", "codes.txt"))
    times = [row[0] * 1e9 for row in rows]
    valid = [row[names.index("v(valid)")] / supply for row in rows]
    bits = [names.index(f"v(code{bit})") for bit in range(9, -1, -1)]
    codes = [sum((row[index] > supply / 2) << (9 - place) for place, index in enumerate(bits)) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(times, valid)
    top.set_ylabel("VALID")
    top.axvline(200, color="0.5", ls="--", lw=0.8)
    bottom.plot(times, codes)
    bottom.set_ylabel("CODE")
    bottom.set_xlabel("time (ns), PD released at 200 ns")
    bottom.axvline(200, color="0.5", ls="--", lw=0.8)
    save(figure, os.path.join(out, "plot_wakeup.png"), f"Wake-up with a 1.0 GHz carrier at tt ({run})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the run's spec folder")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("run", help="the run's name for the titles")
    arguments = parser.parse_args(argv)
    try:
        for plot in (plot_transfer, plot_inl, plot_amplitude, plot_wakeup):
            plot(arguments.spec, arguments.out, arguments.run)
    except (PlotError, measure.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
