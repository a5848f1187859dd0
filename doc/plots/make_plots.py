#!/usr/bin/env python3
# Plots for the datasheet, from the run folders that signoff leaves in build/signoff. Run from
# the project root after `make loop` and `signoff sim signoff/aboc.toml osc --corner tt`, or
# name the osc and loop run folders of a whole `signoff run` as the two arguments; a third, the
# run folder of `make loop-whole`, adds its transistor settling run to the lock plot.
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
def read_table(path):
    table = {}
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if words and not words[0].startswith("#"):
                if words[0] != "corner":
                    table[words[0]] = [float(word) for word in words[1:]]
    return table


def read_trajectory(path):
    with open(path) as lines:
        points = [tuple(float(value) for value in line.split()) for line in lines if line.strip()]
    if not points:
        sys.exit(f"{path}: empty trajectory")
    return points


# Continuous-time loop of the same table: the average pump current Icp*e/T into R + C1 in
# parallel with C2 + cvctrl, and the fb edge moved by the frequency error
def linear_step(table, step_s, stop_s, dt=0.2e-9):
    vctrl, freq = table["dual_vctrl_v"], table["dual_freq_hz"]
    target = table["ratio"][0] * table["ref_hz"][0]
    for k in range(len(vctrl) - 1):
        if (freq[k] - target) * (freq[k + 1] - target) <= 0:
            kvco = (freq[k + 1] - freq[k]) / (vctrl[k + 1] - vctrl[k])
            break
    else:
        sys.exit("the table's tuning does not reach ratio * ref_hz")
    icp = (table["icp_up_a"][2] + table["icp_dn_a"][2]) / 2
    r, c1 = table["filter_r_ohm"][0], table["filter_c1_f"][0]
    cp = table["filter_c2_f"][0] + table["cvctrl_f"][0]
    period = 1 / table["ref_hz"][0]
    error, v_zero, v_ctrl, time, points = -step_s, 0.0, 0.0, 0.0, []
    while time < stop_s:
        points.append((time, error))
        current = icp * error / period
        v_ctrl += dt * (current - (v_ctrl - v_zero) / r) / cp
        v_zero += dt * (v_ctrl - v_zero) / (r * c1)
        error -= dt * kvco * v_ctrl / target
        time += dt
    return points


def lock_transient(folder, whole_folder=None):
    settle_path = os.path.join(folder, "settle.series")
    whole = not os.path.exists(settle_path)
    settle = read_series(os.path.join(folder, "loop.series" if whole else "settle.series"))
    start = settle[0][0]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    label = "settling run, transistors" if whole else \
        "settling run (transistors, phase-domain oscillator and divider)"
    axes.plot([(t - start) * 1e6 for t, _ in settle], [e for _, e in settle], "C0.-", markersize=2,
              label=label)
    model = read_trajectory(os.path.join(folder, "model_step.txt"))
    offset = model[0][0] - (settle[0][0] - start)
    axes.plot([(t - offset) * 1e6 for t, _ in model], [e * 1e12 for _, e in model], "C2-",
              label="event-driven model, the bench's own table")
    table = read_table(os.path.join(folder, "step_table.txt"))
    linear = linear_step(table, 1e-9, (settle[-1][0] - start) + 1e-9)
    axes.plot([(t + settle[0][0] - start) * 1e6 for t, _ in linear], [e * 1e12 for _, e in linear],
              "k:", label="linear continuous-time loop, same table")
    if whole_folder:
        points = read_series(os.path.join(whole_folder, "loop.series"))
        offset = points[0][0]
        axes.plot([(t - offset) * 1e6 for t, _ in points], [e for _, e in points], "C1.-",
                  markersize=2, label="settling run, whole loop on transistors (make loop-whole)")
    if not whole and os.path.exists(os.path.join(folder, "loop.series")):
        points = read_series(os.path.join(folder, "loop.series"))
        offset = points[0][0]
        axes.plot([(t - offset) * 1e6 for t, _ in points], [e for _, e in points], "C3.-",
                  markersize=3, label="transistor run, started 20 ps ahead of the model's lock")
    finish(figure, axes, "time after release (us)", "fb minus ref (ps)",
           "1 ns phase step at tt, loop bench, schematic", "lock_tt.png")


if __name__ == "__main__":
    folders = sys.argv[1:] or ["build/signoff/aboc.sim.osc/spec/osc/tt",
                               "build/signoff/aboc.sim.loop/spec/loop/tt"]
    if len(folders) not in (2, 3):
        sys.exit("usage: make_plots.py [OSC_RUN_FOLDER LOOP_RUN_FOLDER [WHOLE_LOOP_RUN_FOLDER]]")
    tuning_curves(folders[0])
    lock_transient(folders[1], folders[2] if len(folders) == 3 else None)
