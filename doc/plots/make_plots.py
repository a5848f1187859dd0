#!/usr/bin/env python3
# Plots for the datasheet, from the run folders that signoff leaves in build/signoff. Run from
# the project root after `make loop` and `signoff sim signoff/aboc.toml osc --corner tt`, or
# name the osc and loop run folders of a whole `signoff run` as the two arguments.
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

MEAS = "build/bin/aboc_meas"
OUT = "doc/plots"


def measure(command, path, *arguments):
    result = subprocess.run([MEAS, command, path, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"aboc_meas {command} {path}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def read_series(path):
    points = []
    with open(path) as series:
        next(series)
        for line in series:
            time, error = line.split()
            points.append((float(time), float(error)))
    if not points:
        sys.exit(f"{path}: empty series")
    return points


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name))


# TUNING CURVES
def tuning_curves(folder):
    curves = {}
    for path in glob.glob(os.path.join(folder, "range_*_*_*.dat")):
        match = re.fullmatch(r"range_(dual|single)_(\d+)_(low|high)\.dat", os.path.basename(path))
        if not match:
            continue
        mode, code, end = match.group(1), int(match.group(2)), match.group(3)
        frequency = measure("freq", path, "--signal", "v(ap)", "--minus", "v(an)", "--from", "1.6n")
        curves.setdefault((mode, end), []).append((code, frequency["freq_hz"] / 1e9))
    if not curves:
        sys.exit(f"no range runs in {folder}")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    styles = {("dual", "low"): "C0-", ("dual", "high"): "C0--",
              ("single", "low"): "C1-", ("single", "high"): "C1--"}
    labels = {"low": "vctrl 0.4 V", "high": "vctrl 1.4 V"}
    for key in sorted(curves):
        points = sorted(curves[key])
        axes.plot([p[0] for p in points], [p[1] for p in points], styles[key], marker=".",
                  label=f"{'dual-core' if key[0] == 'dual' else 'fallback'}, {labels[key[1]]}")
    axes.axhspan(3.9, 4.1, color="0.9", zorder=0)
    finish(figure, axes, "bank code", "frequency (GHz)",
           "Tuning at tt, osc bench, schematic, 200 steps a cycle", "tuning_tt.png")


# LOCK TRANSIENT
def lock_transient(folder):
    settle = read_series(os.path.join(folder, "settle.series"))
    start = settle[0][0]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    axes.plot([(t - start) * 1e6 for t, _ in settle], [e for _, e in settle], "C0.-", markersize=2,
              label="settling run (behavioural oscillator and dividers)")
    transistor = os.path.join(folder, "loop.series")
    if os.path.exists(transistor):
        points = read_series(transistor)
        offset = points[0][0]
        axes.plot([(t - offset) * 1e6 for t, _ in points], [e for _, e in points], "C3.-",
                  markersize=3, label="transistor run, started in lock")
    finish(figure, axes, "time after release (us)", "fb minus ref (ps)",
           "Lock at tt, loop bench, schematic", "lock_tt.png")


if __name__ == "__main__":
    folders = sys.argv[1:] or ["build/signoff/aboc.sim.osc/spec/osc/tt",
                               "build/signoff/aboc.sim.loop/spec/loop/tt"]
    if len(folders) != 2:
        sys.exit("usage: make_plots.py [OSC_RUN_FOLDER LOOP_RUN_FOLDER]")
    tuning_curves(folders[0])
    lock_transient(folders[1])
