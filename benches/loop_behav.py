#!/usr/bin/env python3
import argparse
import math
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.deck import DeckError, fill_deck  # noqa: E402
from model.waves import WaveformError, read_waves  # noqa: E402

REFERENCE_HZ = 50e6
LOCK_WINDOW = 1e-9              # widest up or dn pulse still counted clean
LOCK_CYCLES = 32
MEASURED_CYCLES = 25
FREQUENCY_WINDOW = 1e-3
DECK = ROOT / "benches" / "behav_loop.sp"
WAVE_NAMES = ["time", "v(vco)", "v(vctrl)", "v(up_level)", "v(dn_level)", "v(wide_level)", "v(ref)"]
TOKENS = {"$ROOT": ROOT}


# DECK

def state_table(first_ratio, second_ratio):
    # Count up and wrap to 0 at the ratio less one, so a ratio change lands at
    # terminal count. fb rises on the wrap and stays high for four oscillator
    # cycles, which holds for every ratio from 5 to 16.
    lines = ["* divide by {} (select low) or {} (select high)".format(first_ratio, second_ratio)]
    for state in range(16):
        output = "1s" if state < 4 else "0s"
        low = 0 if state >= first_ratio - 1 else state + 1
        high = 0 if state >= second_ratio - 1 else state + 1
        lines.append("{} {} 0 -> {}".format(state, output, low))
        lines.append("1 -> {}".format(high))
    return "\n".join(lines) + "\n"


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def lock_time(ref_edges, wide_starts, first_cycle=0):
    # A reference cycle runs from its edge to the next one. Lock is declared at
    # the edge that closes the 32nd clean cycle after the last wide pulse.
    wide_cycles = np.searchsorted(ref_edges, wide_starts - LOCK_WINDOW + 0.25 / REFERENCE_HZ) - 1
    last_wide = max([first_cycle - 1] + [int(c) for c in wide_cycles])
    closing = last_wide + LOCK_CYCLES + 1
    if closing >= ref_edges.size:
        return math.nan
    return ref_edges[closing]


def window_periods(vco_edges, window_edges):
    phase = np.interp(window_edges, vco_edges, np.arange(vco_edges.size))
    return np.diff(window_edges) / np.diff(phase)


def measured_start(ref_edges):
    if ref_edges.size <= MEASURED_CYCLES:
        raise BenchError("{} reference edges in the record, at least {} needed".format(
            ref_edges.size, MEASURED_CYCLES + 1))
    return ref_edges[-MEASURED_CYCLES - 1]


def time_average(time, value, start):
    keep = time >= start
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


# RUN

def simulate(folder, settings, step):
    ratio = settings.ratio
    second = settings.step_ratio if step else ratio
    f0 = settings.f0

    # First edges and the ratio write on a falling reference edge
    preset = f0 * (1 + settings.kvco_rel * (settings.vctrl_preset - settings.vmid))
    vco_edge = 0.25 / preset + 10e-12
    first_fb = vco_edge + (ratio - 1 - settings.divider_start) / preset + settings.divider_delay
    ref_delay = first_fb + settings.phase_error - 50e-12
    fall_after = ref_delay + 0.5 / REFERENCE_HZ
    step_time = fall_after + round((settings.step_at - fall_after) * REFERENCE_HZ) / REFERENCE_HZ

    stop = settings.step_stop if step else settings.stop
    values = dict(
        vdd=settings.vdd,
        ref_delay=ref_delay,
        reset_gate_delay=settings.reset_delay - 20e-12,
        icp_up=settings.icp_up,
        icp_down=settings.icp_down,
        c1=settings.c1,
        c2=settings.c2,
        r1=settings.r1,
        lock_window=LOCK_WINDOW,
        vctrl_preset=settings.vctrl_preset,
        f0=f0,
        kvco_rel=settings.kvco_rel,
        vmid=settings.vmid,
        step_time=step_time if step else stop,
        divider_delay=settings.divider_delay,
        divider_start=settings.divider_start,
        stop=stop,
        max_step=1 / (settings.steps * ratio * REFERENCE_HZ),
    )
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "divider.states").write_text(state_table(ratio, second))
    fill_deck(DECK, folder / "deck.sp", values, TOKENS)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "waveforms.txt").exists():
        raise BenchError("ngspice failed in {}, see run.log".format(folder))
    try:
        table = read_waves(folder / "waveforms.txt")
        data = np.column_stack([table[name] for name in WAVE_NAMES])
    except (WaveformError, KeyError) as error:
        raise BenchError("garbled waveforms.txt in {} ({})".format(folder, error)) from None

    # ngspice can abandon a transient on a too-small time step and still exit 0
    # and write what it has, so the record must reach the stop time.
    if data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError("transient in {} stopped early, see run.log".format(folder))
    return step_time, data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--f0", type=float, default=800e6)
    parser.add_argument("--kvco-rel", type=float, default=0.6)
    parser.add_argument("--vmid", type=float, default=0.9)
    parser.add_argument("--vctrl-preset", type=float, default=0.9)
    parser.add_argument("--icp-up", type=float, default=42e-6)
    parser.add_argument("--icp-down", type=float, default=42e-6)
    parser.add_argument("--r1", type=float, default=12e3)
    parser.add_argument("--c1", type=float, default=40e-12)
    parser.add_argument("--c2", type=float, default=0.8e-12)
    parser.add_argument("--reset-delay", type=float, default=150e-12)
    parser.add_argument("--divider-delay", type=float, default=10e-12)
    parser.add_argument("--divider-start", type=int, default=8)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--step-ratio", type=int, default=15)
    parser.add_argument("--phase-error", type=float, default=2e-9)
    parser.add_argument("--stop", type=float, default=2e-6)
    parser.add_argument("--step-at", type=float, default=1e-6)
    parser.add_argument("--step-stop", type=float, default=3e-6)
    parser.add_argument("--steps", type=int, default=50, help="time steps an oscillator cycle")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    settings = parser.parse_args()

    # The model is rebuilt here too, so that the bench never runs a stale .osdi.
    subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-f", "model/va/va.mk", "va"],
                   check=True, stdout=sys.stderr)

    base = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="loop_behav."))
    print("run folder: {}".format(base), file=sys.stderr)

    # SETTLING RUN
    _, data = simulate(base / "settle", settings, step=False)
    time, vco, vctrl, up, dn, wide, ref = data.T
    ref_edges = measure.crossings(time, ref, settings.vdd / 2)
    vco_edges = measure.crossings(time, vco, 0.0)

    # Reported as reference lateness, the sign of --phase-error
    up_edges = measure.crossings(time, up, 0.5)
    dn_edges = measure.crossings(time, dn, 0.5)
    start_error = -measure.phase_errors(up_edges[:1], dn_edges)[0]

    locked = lock_time(ref_edges, measure.crossings(time, wide, 0.5))
    window_start = measured_start(ref_edges)
    measured = vco_edges[vco_edges >= window_start]
    settled = time_average(time, vctrl, window_start)
    frequency = 1 / np.mean(measure.periods(measured))

    print("start_error_ns = {:.4f}".format(start_error * 1e9))
    print("lock_time_us = {:.4f}".format(locked * 1e6))
    print("period_pp_ps = {:.3f}".format(measure.period_pp_ps(measured)))
    print("vctrl_settled = {:.5f}".format(settled))
    print("frequency_mhz = {:.4f}".format(frequency * 1e-6))

    # RATIO STEP RUN
    step_time, data = simulate(base / "step", settings, step=True)
    time, vco, vctrl, up, dn, wide, ref = data.T
    ref_edges = measure.crossings(time, ref, settings.vdd / 2)
    vco_edges = measure.crossings(time, vco, 0.0)

    # Each reference cycle after the write gives one mean oscillator period,
    # tagged by the reference edge that closes it.
    after = ref_edges[ref_edges >= step_time]
    target_period = 1 / (settings.step_ratio * REFERENCE_HZ)
    settle = measure.settle_time_us(after[1:], window_periods(vco_edges, after), target_period,
                                    FREQUENCY_WINDOW, step_time)
    step_cycle = int(np.searchsorted(ref_edges, step_time))
    relocked = lock_time(ref_edges, measure.crossings(time, wide, 0.5), step_cycle)

    print("step_settle_us = {:.4f}".format(settle))
    print("step_lock_time_us = {:.4f}".format((relocked - step_time) * 1e6))
    print("step_vctrl_settled = {:.5f}".format(time_average(time, vctrl, measured_start(ref_edges))))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = {:.1f}".format(cpu.ru_utime + cpu.ru_stime))

    if not (math.isfinite(locked) and math.isfinite(relocked)):
        raise BenchError("no lock within the record")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, measure.MeasurementError, subprocess.CalledProcessError) as error:
        print("loop_behav failed: {}".format(error), file=sys.stderr)
        sys.exit(1)
