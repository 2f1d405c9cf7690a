#!/usr/bin/env python3
"""Detector line pair at one corner, sample and clock period, run by signoff as `detector`."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trip  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
SETTING_LOW = 2             # threshold code of the 2.5% setting
SETTING_HIGH = 4            # threshold code of the 5% setting
STEP_PCT = 1.25             # droop per threshold code
RAMP_RATE_PCT = 0.1         # droop added each cycle of a ramp
RAMP_START = 0.5            # the first ramp at a threshold starts at this share of its setting
CYCLES = 260                # upper bound on the cycles of one run

FAILED_RUN = re.compile(r"^(Error|ERROR)|simulation aborted|Timestep too small", re.M)
REPORT = re.compile(r"^(mark|length|fine|trim|relock|hop|ramp|fail|droop30|finished)\b.*$", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VTILE",
             "SIGNOFF_CORNER", "SIGNOFF_TCLK_NS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vtile": float(os.environ["SIGNOFF_VTILE"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "tclk": float(os.environ["SIGNOFF_TCLK_NS"]) * 1e-9,
    }


# DECK AND RUN

def fill_deck(template, folder, values, env):
    """Copy the plain deck into folder with its .param values and include paths filled in."""
    tokens = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"]}
    filled = set()

    def value(match):
        name = match.group(1)
        if name not in values:
            return match.group(0)
        filled.add(name)
        return "%s=%.9g" % (name, values[name])

    lines = []
    for line in template.read_text().splitlines():
        if line.lower().startswith(".param"):
            line = re.sub(r"(\w+)=(\S+)", value, line)
        for token, path in tokens.items():
            line = line.replace(token, path)
        lines.append(line)
    unknown = sorted(set(values) - filled)
    if unknown:
        raise BenchError("%s has no .param for %s" % (template.name, ", ".join(unknown)))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template.name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or FAILED_RUN.search(text):
        raise BenchError("ngspice failed on %s, see %s" % (deck, log))
    return text, usage.ru_utime + usage.ru_stime


def read_waves(path):
    if not path.exists():
        raise BenchError("%s is missing" % path)
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError("garbled waveform file %s (%s)" % (path, error)) from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise BenchError("garbled waveform file %s" % path)
    return {name: data[:, k] for k, name in enumerate(names)}


def wave(waves, name):
    for key in (name, "v(%s)" % name):
        if key in waves:
            return waves[key]
    raise BenchError("no %s in the waveform file" % name)


# REPORT OF THE CONTROL SECTION

def parse_report(text):
    report = {"ramps": [], "fails": []}
    ramp = None
    for match in REPORT.finditer(text):
        line = match.group(0)
        words = line.split()
        if words[0] == "fail":
            report["fails"].append(line)
        elif words[0] == "mark":
            report[words[1]] = float(words[2])
        elif words[0] in ("length", "fine", "trim"):
            report[words[0]] = int(round(float(words[1])))
        elif words[0] == "hop":
            report.setdefault("hops", []).append((int(round(float(words[2]))), int(round(float(words[4])))))
        elif words[0] == "relock":
            report.setdefault("relock", []).append((int(round(float(words[2]))), int(round(float(words[4])))))
        elif words[0] == "ramp" and words[1] == "thr":
            ramp = {"thr": int(round(float(words[2]))), "fine": int(round(float(words[4]))),
                    "start": float(words[6]), "droop": float(words[8])}
            report["ramps"].append(ramp)
        elif words[0] == "ramp" and words[1] == "end":
            if ramp is None:
                raise BenchError("ramp end with no ramp: %s" % line)
            ramp["end"] = float(words[2])
            ramp = None
        elif words[0] == "droop30":
            if words[1] == "ref":
                report["droop30"] = (float(words[2]), float(words[4]))
        elif words[0] == "finished":
            report["finished"] = True
    return report


# FIGURES

def figures(env, report, waves):
    time = wave(waves, "time")
    clock = trip.crossings(time, wave(waves, "clk"), env["vdd"] / 2)
    clock_rises = clock[0][clock[1] > 0]
    results = {}

    longest, shortest = [], []
    for line in ("ref", "det"):
        out = trip.crossings(time, wave(waves, line + "_out"), env["vdd"] / 2)
        launch = trip.crossings(time, wave(waves, line + "_launch"), env["vdd"] / 2)
        longest.append(trip.first_delays(clock_rises, out, report["longest"]))
        shortest.append(trip.window_delay(clock_rises, launch, out, report["longest"] + env["tclk"],
                                          report["shortest"], 2 * env["tclk"]))
    results["shortest_ns"] = max(shortest) * 1e9
    results["longest_ns"] = min(longest) * 1e9

    tile = wave(waves, "vtile")
    late = wave(waves, "det_late")
    trips = {SETTING_LOW: [], SETTING_HIGH: []}
    for ramp in report["ramps"]:
        if "end" not in ramp:
            raise BenchError("ramp at threshold %d, fine %d has no end" % (ramp["thr"], ramp["fine"]))
        inside = (time >= ramp["start"] - env["tclk"]) & (time <= ramp["end"] + env["tclk"])
        value = trip.trip_pct(time[inside], tile[inside], late[inside], env["vtile"], env["vdd"] / 2,
                              start=ramp["start"], lag=env["tclk"])
        if value < ramp["droop"] + RAMP_RATE_PCT / 2:
            raise BenchError("late at the first step of the ramp at threshold %d, fine %d, so the trip lies at "
                             "or below its start of %.2f%%" % (ramp["thr"], ramp["fine"], ramp["droop"]))
        trips[ramp["thr"]].append(value)
        print("trip_thr%d_fine%d_pct = %.3f" % (ramp["thr"], ramp["fine"], value))
    for code, values in trips.items():
        if len(values) != 3:
            raise BenchError("threshold %d has %d ramps, three expected" % (code, len(values)))
    results["trip_pct"] = trip.worst_trip(trips[SETTING_LOW], SETTING_LOW * STEP_PCT)
    results["trip5_pct"] = trip.worst_trip(trips[SETTING_HIGH], SETTING_HIGH * STEP_PCT)
    return results


def main():
    env = environment()
    work = env["dir"] / "detector"
    large_droop = env["corner"].startswith("ss")
    values = {"tclk": env["tclk"], "stop": CYCLES * env["tclk"], "droop30": 1 if large_droop else 0,
              "setting_low": SETTING_LOW, "setting_high": SETTING_HIGH,
              "ramp_rate": RAMP_RATE_PCT, "ramp_start": RAMP_START}
    deck = fill_deck(DECK, work, values, env)
    text, cpu = run(deck)
    report = parse_report(text)
    if report["fails"]:
        raise BenchError("; ".join(report["fails"]))
    for key in ("finished", "longest", "shortest", "length", "fine", "trim"):
        if key not in report:
            raise BenchError("the run did not report %s, see %s" % (key, deck.with_suffix(".log")))
    waves = read_waves(work / "waves.dat")
    results = figures(env, report, waves)

    print("length = %d" % report["length"])
    print("fine_lock = %d" % report["fine"])
    print("trim = %d" % report["trim"])
    for code, locked in report.get("relock", []):
        print("fine_thr%d = %d" % (code, locked))
    for code, length in report.get("hops", []):
        print("length_thr%d = %d" % (code, length))
    if large_droop:
        if "droop30" not in report:
            raise BenchError("the 30% droop was not measured")
        print("droop30_late = %d" % (1 if report["droop30"][1] >= 2 else 0))
    for name, value in results.items():
        print("%s = %.4f" % (name, value))
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trip.TripError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
