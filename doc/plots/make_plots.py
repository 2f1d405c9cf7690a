#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model.waves import read_waves  # noqa: E402


def run_title(folder, what):
    corner = pathlib.Path(folder).name
    return "%s\n%s corner, bench %s" % (what, corner, pathlib.Path(folder).parent.name)


def lock_plot(folder, output):
    # The settling run of the two-run fallback, or the whole transistor deck
    folder = pathlib.Path(folder)
    path = folder / "settling" / "waves.dat"
    prefix = ""
    what = "Settling run: transistor reference buffer, PFD, pump, filter and bias, behavioural ring and divider"
    if not path.exists():
        path, prefix = folder / "full" / "waves.dat", "xtop."
        what = "Whole transistor deck, schematic with estimated wire loads"
    waves = read_waves(path)
    t_us = waves["time"] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(t_us, waves["v(%svctrl)" % prefix], lw=0.6, label="vctrl")
    top.plot(t_us, waves["v(%sxlpf.c1top)" % prefix], lw=1.0, label="C1")
    top.set_ylabel("V")
    top.legend(loc="best", fontsize=8)
    bottom.plot(t_us, waves["v(lock)"], lw=1.0, color="k")
    bottom.set_ylabel("lock (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(run_title(folder, what), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def step_plot(folder, output):
    table = np.loadtxt(pathlib.Path(folder) / "step_comparison.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(table[:, 0], table[:, 1], "o-", lw=0.8, label="whole transistor deck")
    axis.plot(table[:, 0], table[:, 2], "s--", lw=0.8, label="event-driven model")
    axis.axhline(0, lw=0.4, color="0.6")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error about the offset (ps)")
    axis.legend(loc="best", fontsize=8)
    axis.set_title(run_title(folder, "Sign run, reference stepped by -400, +400 and -400 ps at cycles 3, 6 and 9, "
                             "against the model"), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_plot(folder, output):
    table = np.loadtxt(pathlib.Path(folder) / "tuning.csv", delimiter=",", skiprows=1)
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for band in np.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        axis.plot(rows[:, 1], rows[:, 2], lw=0.8, color=plt.cm.viridis(band / 15))
    for ratio in range(8, 17):
        axis.axhline(50 * ratio, lw=0.4, color="0.6", ls=":")
    axis.axvspan(0.4, 1.4, color="0.93", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(run_title(folder, "Tuning curves, bands 0 to 15, ring schematic with estimated wire loads"),
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "step", "tuning"):
        sys.exit("usage: make_plots.py lock|step|tuning RUN_FOLDER OUTPUT.png")
    kind, folder, output = sys.argv[1:4]
    {"lock": lock_plot, "step": step_plot, "tuning": tuning_plot}[kind](folder, output)
