#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trip  # noqa: E402
from model.deck import DeckError, fill_deck  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
CONTROLLER = ROOT / "build" / "detector_cosim" / "detector_control.so"
SETTING_LOW = 2             # threshold code of the 2.5% setting
SETTING_HIGH = 4            # threshold code of the 5% setting
STEP_PCT = 1.25             # droop per threshold code
DROOP_UNIT_PCT = 0.05       # the controller's droop step
TABLE_DROOP_PCT = 5.0       # droop of the table's third segment, as in the controller
TAPS = (2, 4, 6, 8, 10, 12, 16, 20, 24)    # line node of each length
MIDDLE = 127                # fine code of the table's second segment, as in the controller
LOCK_BELOW = 12             # the first lock's window is centred this many codes below the table's estimate
CHECK_MARGIN = 0.1          # share of the period by which the table may run short at a length
RAMP_UNIT = 64              # ramp_code counts 64ths of a droop step per fine code
LONGEST_BOUND = 8.5e-9      # above the longest delay at every corner, for the table's first hold
STEPS_PER_CYCLE = 50
SLOW_PERIOD = 2e-9          # below this period a code step gets one more launch to settle
CYCLES = 320                # upper bound on the cycles of one run

FAILED_RUN = re.compile(r"^(Error|ERROR)|simulation aborted|Timestep too small", re.M)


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


# WAVEFORMS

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


class Record:
    """The waveforms of a run with its clock edges and the controller's outputs at each launch."""

    def __init__(self, env, waves):
        self.env = env
        self.waves = waves
        self.time = wave(waves, "time")
        tclk = env["tclk"]
        edges = trip.crossings(self.time, wave(waves, "clk"), env["vdd"] / 2)
        self.rises = edges[0][edges[1] > 0]
        self.rises = self.rises[self.rises - tclk / 4 > self.time[0]]
        if self.rises.size < 4:
            raise BenchError("fewer than four clock edges in the record")
        # Codes change on the falling edge, so they are read a quarter period
        # ahead of each rising edge, where they hold for that launch.
        self.at = self.rises - tclk / 4

    def bus(self, name, width, level=None):
        level = self.env["vdd"] / 2 if level is None else level
        return trip.bus_values(self.time, [wave(self.waves, "%s%d" % (name, k)) for k in range(width)], level, self.at)

    def flag(self, name):
        return np.interp(self.at, self.time, wave(self.waves, name)) > 0.5

    def segments(self, first=0):
        found = {}
        for value, start, stop in trip.runs(self.bus("segment", 3, 0.5)):
            if start >= first:
                found.setdefault(value, []).append((start, stop))
        return found


# TAP TABLE

def tap_delays(record, line, launches, stop):
    """Delay to every tap for two launches, by launch direction, with taps not passed before stop left out."""
    level = record.env["vtile"] / 2
    delays = np.full((len(TAPS), 2), np.nan)
    for row, node in enumerate(TAPS):
        crossing = trip.crossings(record.time, wave(record.waves, "x%s.line%d" % (line, node)), level)
        # A far tap of a late segment may not have seen the launch when the
        # table's record ends, and such a tap is left out as well.
        edges = np.count_nonzero(crossing[0] > record.rises[0])
        reached = [launch for launch in launches if launch < edges]
        for launch, delay in zip(reached, trip.launch_delays(record.rises, crossing, reached)):
            if record.rises[launch] + delay < stop:
                delays[row, launch % 2] = delay
    return delays


def output_delays(record, line, launches, tap, near=False):
    """Delay to the line's output for two launches, by launch direction, each taken after the launch passed tap.

    With near, the tap is reached within a period, so its first edge after
    each launch's clock edge is the launch's own, which holds however long the
    record is.
    """
    level = record.env["vtile"] / 2
    crossing = trip.crossings(record.time, wave(record.waves, "x%s.line%d" % (line, tap)), level)
    if near:
        passed = []
        for launch in launches:
            following = crossing[0][crossing[0] > record.rises[launch]]
            if following.size == 0:
                raise BenchError("the %s line's tap has no edge after launch %d" % (line, launch))
            passed.append(following[0])
        passed = np.asarray(passed)
    else:
        passed = record.rises[list(launches)] + trip.launch_delays(record.rises, crossing, launches)
    out = trip.crossings(record.time, wave(record.waves, line + "_out"), record.env["vdd"] / 2)
    delays = np.empty(2)
    for launch, delay in zip(launches, trip.launch_delays(record.rises, out, launches, after=passed)):
        delays[launch % 2] = delay
    return delays


def read_table(env, record):
    """Delay of every length at fine 0, 127 and 255, the delay that each threshold code adds, and
    the line's supply sensitivity, from the table at the start of the run.

    A segment's launches are its first two, read before the codes change again.
    The output stage adds the same delay after every tap, so its share is taken
    from the longest code and, at the 5% droop, scaled with the line. The
    threshold loads add a delay that hardly depends on the fine code, so it is
    kept in seconds.
    """
    segments = record.segments()
    numbers = (1, 2, 3, 4, 5)
    for number in numbers:
        if number not in segments or segments[number][0][1] - segments[number][0][0] < 2:
            raise BenchError("the table has no segment %d of three or more launches" % number)
    skip = record.env["slow"]
    launches = {number: (segments[number][0][0] + skip, segments[number][0][0] + skip + 1) for number in numbers}
    ends = {number: record.rises[segments[number][0][1]] for number in numbers}

    delays, longest, shortest = {}, [], []
    for line in ("ref", "det"):
        taps = {number: tap_delays(record, line, launches[number], ends[number]) for number in (1, 2, 3, 4)}
        output = output_delays(record, line, launches[1], TAPS[-1])
        if np.any(np.isnan(taps[1])) or np.any(record.rises[list(launches[1])] + np.sort(output) > ends[1]):
            raise BenchError("the longest code did not reach the %s output within the table's hold" % line)
        longest.append(np.min(output))
        offset = output - taps[1][-1]
        delays[line, 1] = np.max(taps[1] + offset, axis=1)
        delays[line, 2] = np.max(taps[2] + offset, axis=1)
        delays[line, 4] = np.max(taps[4] + offset, axis=1)
        delays[line, "taps1"], delays[line, "taps3"], delays[line, "offset"] = taps[1], taps[3], offset
        shortest.append(np.max(output_delays(record, line, launches[5], TAPS[0])))
        delays[line, 5] = shortest[-1]

    scale = delays["det", "taps3"] / delays["det", "taps1"]
    for line in ("ref", "det"):
        delays[line, 3] = np.max(delays[line, "taps3"] + delays[line, "offset"] * scale, axis=1)

    # At length 0 the tap sits in the slow first segment, which the selected
    # output loads more than the taps' estimate holds (88 ps at ss_1v71_125c),
    # so that length is shifted to the delay measured there.
    shift = np.zeros(len(TAPS))
    shift[0] = delays["ref", 5] - delays["ref", 4][0]
    top = delays["ref", 1] + shift
    lines = delays["ref", 1] / delays["det", 1]
    middle = delays["det", 2] * lines + shift
    slowing = delays["det", 3] / delays["det", 1]
    # The threshold's share is taken between tap delays, before the shift.
    added = {0: np.zeros(len(TAPS)), SETTING_LOW: delays["ref", 2] - (middle - shift),
             SETTING_HIGH: delays["ref", 3] / slowing - (top - shift)}
    # The sense amplifier decides a little after its clock edge, when its own
    # buffered clock clk_d has risen, so the line locks that much past a period.
    buffered = trip.crossings(record.time, wave(record.waves, "xref_pd.clk_d"), env["vdd"] / 2)
    rises = buffered[0][buffered[1] > 0]
    lag = [rises[rises > edge][0] - edge for edge in record.rises[:8] if np.any(rises > edge)]
    if len(lag) < 4:
        raise BenchError("the sense amplifier's buffered clock has too few edges in the table")
    return {"points": (delays["ref", 4] + shift, middle, top), "added": added, "lag": float(np.median(lag)),
            "shortest_ref": delays["ref", 5],
            "sensitivity": (slowing - 1) / (TABLE_DROOP_PCT / 100),
            "longest": min(longest), "shortest": max(shortest)}


def expected_lock(table, code, tclk):
    """Length and fine code of the lowest code at or above one period with threshold code, at the
    length that locks without threshold, or the next shorter one when the fine code runs out below."""
    # The sense amplifier decides after its clock edge. Its buffered clock rose
    # 119 ps after ph0 at ss_1v71_125c, and the lock came 106 ps past one period
    # at 1.25 ns but 167 ps past it at 2.5 ns, where the table's delays ran
    # short as well, so the target takes half of that rise and the search
    # covers the rest.
    target = tclk + table["lag"] / 2
    bottom, middle, top = table["points"]
    added = table["added"][code]
    reach = np.flatnonzero(np.isfinite(top) & (top >= target))
    if reach.size == 0:
        raise BenchError("no length reaches one period at the top fine code")

    def code_at(length):
        delays = (bottom[length], middle[length], top[length], added[length])
        if not np.all(np.isfinite(delays)):
            raise BenchError("the table lacks a delay at length %d" % length)
        return trip.fine_code(((0, bottom[length]), (MIDDLE, middle[length]), (255, top[length])),
                              target - added[length])

    length = int(reach[0])
    fine = code_at(length)
    if fine is None:
        raise BenchError("threshold code %d leaves length %d short of one period" % (code, length))
    if fine < 2 and length > 0:
        lower = code_at(length - 1)
        if lower is not None:
            return length - 1, lower
    return length, fine


def shorter_needs_check(table, length, tclk):
    """Whether the top code of the next shorter length could read late, given how short the table may run."""
    if length == 0:
        return False
    top = table["points"][2][length - 1]
    return not (np.isfinite(top) and top + CHECK_MARGIN * tclk < tclk + table["lag"])


def shorter_scale(table, length):
    """Fine step at length over the step at the next shorter length, in 64ths."""
    bottom, top = table["points"][0], table["points"][2]
    steps = (top[length] - bottom[length], top[length - 1] - bottom[length - 1])
    if not np.all(np.isfinite(steps)) or min(steps) <= 0:
        raise BenchError("the table gives no fine step at length %d or the one below" % length)
    return int(round(RAMP_UNIT * steps[0] / steps[1]))


def ramp_code(table, length, tclk):
    """Trip per fine code of drop from the first lock, in 64ths of the controller's droop step.

    A drop of one fine code takes one step of delay off the line, and the
    droop that puts it back is that share over the supply sensitivity.
    """
    bottom, top = table["points"][0][length], table["points"][2][length]
    sensitivity = table["sensitivity"][length]
    if not (np.isfinite(bottom) and np.isfinite(top) and np.isfinite(sensitivity)) or sensitivity <= 0:
        raise BenchError("the table gives no fine step or sensitivity at length %d" % length)
    share_pct = 100 * (top - bottom) / 255 / (tclk + table["lag"])
    return int(round(RAMP_UNIT * share_pct / sensitivity / DROOP_UNIT_PCT))


def setup_values(env, table):
    tclk = env["tclk"]
    values, expected = {}, {}
    for code, name in ((0, "lock"), (SETTING_LOW, "thr2"), (SETTING_HIGH, "thr4")):
        length, fine = expected_lock(table, code, tclk)
        expected[code] = (length, fine)
        values[name + "_len"] = length
        values[name + "_fine"] = fine
        if not code:
            # The table's estimate ran 1 to 30 codes above the lock found in
            # most runs so far, so the window is centred below it.
            values[name + "_fine"] = max(fine - LOCK_BELOW, 0)
        elif length == expected[0][0]:
            # A relock at the length of the first lock is set as a drop from it.
            values[name + "_relative"] = 1
            values[name + "_fine"] = max(expected[0][1] - fine, 0)
        else:
            values[name + "_relative"] = 0
    length = expected[0][0]
    values["check_shorter"] = int(shorter_needs_check(table, length, tclk))
    values["ramp_code"] = ramp_code(table, length, tclk)
    values["shorter_scale"], values["shorter_ramp"] = 0, 0
    if values["check_shorter"]:
        values["shorter_scale"] = shorter_scale(table, length)
        values["shorter_ramp"] = ramp_code(table, length - 1, tclk)
    print("sense_lag_ps = %.1f" % (table["lag"] * 1e12))
    for code in (0, SETTING_LOW, SETTING_HIGH):
        print("expected_length_thr%d = %d" % (code, expected[code][0]))
        print("expected_fine_thr%d = %d" % (code, expected[code][1]))
    print("check_shorter = %d" % values["check_shorter"])
    print("ramp_code = %d" % values["ramp_code"])
    print("shorter_scale = %d" % values["shorter_scale"])
    values["go"] = 1
    values["droop30"] = 1 if env["corner"].startswith("ss") else 0
    return values


# RUN

def alter_commands(values, vdd):
    """Commands that set the controller's setup sources to the values' bits."""
    widths = {"lock_len": 4, "lock_fine": 8, "thr2_len": 4, "thr2_fine": 8, "thr4_len": 4, "thr4_fine": 8,
              "ramp_code": 8, "check_shorter": 1, "shorter_scale": 8, "shorter_ramp": 8, "go": 1, "droop30": 1, "thr2_relative": 1,
              "thr4_relative": 1}
    commands = []
    for name, width in widths.items():
        value = int(values[name])
        if not 0 <= value < 2 ** width:
            raise BenchError("%s = %d does not fit %d bits" % (name, value, width))
        for position in range(width):
            source = "vset_" + (name if width == 1 else "%s%d" % (name, position))
            if value >> position & 1:
                commands.append("alter %s dc = %.6g" % (source, vdd))
    return commands


def run(env, deck, work):
    """Run the deck to the end of its table, set the searches from it and resume to the end."""
    ready = work / "table.ready"
    ready.unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-i", deck.name], cwd=work, stdin=subprocess.PIPE,
                                   stdout=handle, stderr=subprocess.STDOUT, text=True)
        status = usage = None
        table = None
        try:
            while not ready.exists():
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    raise BenchError("ngspice stopped before the table was complete, see %s" % log)
                clock.sleep(0.2)
            table = read_table(env, Record(env, read_waves(work / "table.dat")))
            commands = alter_commands(setup_values(env, table), env["vdd"])
            commands += ["delete all", "stop when v(done) > 0.5", "resume", "wrdata waves.dat all", "quit"]
            process.stdin.write("\n".join(commands) + "\n")
            process.stdin.close()
        except (BenchError, trip.TripError, BrokenPipeError):
            if usage is None or not pid:
                process.kill()
                os.wait4(process.pid, 0)
            raise
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or FAILED_RUN.search(text):
        raise BenchError("ngspice failed on %s, see %s" % (deck, log))
    return table, usage.ru_utime + usage.ru_stime


# FIGURES

def figures(env, record):
    tclk = env["tclk"]
    level = env["vdd"] / 2
    ready = record.flag("ready")
    if not np.any(ready):
        raise BenchError("the record shows no end of the table")
    first = int(np.flatnonzero(ready)[-1]) + 1
    if not record.flag("done")[-1] and not np.interp(record.time[-1], record.time, wave(record.waves, "done")) > 0.5:
        raise BenchError("the controller did not finish")
    if np.interp(record.time[-1], record.time, wave(record.waves, "fail")) > 0.5:
        raise BenchError("the controller failed: a search ran out of codes or a ramp found no trip")

    length = record.bus("len", 4)
    fine = record.bus("fine", 8)
    thr = record.bus("thr", 3)
    trim = record.bus("trim", 5)
    main = np.arange(record.rises.size) >= first
    relocked = np.flatnonzero(main & (thr == SETTING_LOW))
    if relocked.size == 0:
        raise BenchError("the record shows no threshold set after the table")
    locked = np.flatnonzero(main & (thr == 0) & (np.arange(record.rises.size) < relocked[0]))
    if locked.size == 0:
        raise BenchError("the record shows no lock before the threshold")
    results = {"length": length[locked[-1]], "fine_lock": fine[locked[-1]], "trim": trim[relocked[0]]}

    segments = record.segments(first)
    tile = 100 * (1 - np.interp(record.rises + 0.3 * tclk, record.time, wave(record.waves, "vtile")) / env["vtile"])
    late = np.interp(record.rises - 1e-12, record.time, wave(record.waves, "det_late")) > level
    trips = {SETTING_LOW: [], SETTING_HIGH: []}
    for number in range(1, 7):
        if number not in segments:
            raise BenchError("the run has no ramp %d" % number)
        start, stop = segments[number][-1]
        code = SETTING_LOW if number <= 3 else SETTING_HIGH
        if number in (2, 5):
            results["fine_thr%d" % code] = fine[start]
            results["length_thr%d" % code] = length[start]
        if stop - start < 3:
            raise BenchError("ramp %d has no launch read" % number)
        # Launch j is read just before edge j + 2, and the first two launches
        # of a ramp share its first level.
        value = trip.launch_trip(tile[start:stop - 1], late[start + 2:stop + 1], first=2)
        trips[code].append(value)
        print("trip_thr%d_fine%d_pct = %.3f" % (code, fine[start], value))
    results["trip_pct"] = trip.worst_trip(trips[SETTING_LOW], SETTING_LOW * STEP_PCT)
    results["trip5_pct"] = trip.worst_trip(trips[SETTING_HIGH], SETTING_HIGH * STEP_PCT)

    if env["corner"].startswith("ss"):
        if 7 not in segments:
            raise BenchError("the 30% droop was not run")
        start, stop = segments[7][-1]
        if stop - start < 3 or start + 3 >= record.rises.size:
            raise BenchError("the 30% droop has fewer than two launches read")
        if np.min(tile[start:start + 2]) < 29:
            raise BenchError("the large droop reached %.1f%%, not 30%%" % np.min(tile[start:start + 2]))
        results["droop30_late"] = int(np.all(late[start + 2:start + 4]))

    # The shortest code once more at the end of the run.
    again = np.flatnonzero(main & (length == 0) & (fine == 0) & (thr == 0))
    if again.size < 3 or again[-1] != record.rises.size - 1:
        raise BenchError("the run does not end at the shortest code")
    begin = int(again[-1])
    while begin - 1 in again:
        begin -= 1
    skip = env["slow"]
    if begin + skip + 1 >= record.rises.size:
        raise BenchError("the shortest code at the end has fewer than two launches")
    results["shortest_again"] = np.max(output_delays(record, "ref", (begin + skip, begin + skip + 1), TAPS[0],
                                                     near=True))
    return results


def main():
    env = environment()
    if not CONTROLLER.exists():
        raise BenchError("%s is missing, run make detector-cosim" % CONTROLLER)
    work = env["dir"] / "detector"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(CONTROLLER, work / CONTROLLER.name)
    tclk = env["tclk"]
    env["slow"] = 1 if tclk < SLOW_PERIOD else 0
    hold = int(LONGEST_BOUND // tclk) + 3 + env["slow"]
    if hold > 15:
        raise BenchError("the table's hold of %d cycles does not fit the controller" % hold)
    values = {"tclk": tclk, "stop": 1e-9 + CYCLES * tclk, "max_step": tclk / STEPS_PER_CYCLE, "hold": hold,
              "slow": env["slow"]}
    tokens = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"],
              "$CONTROLLER": str(work / CONTROLLER.name)}
    deck = fill_deck(DECK, work / DECK.name, values, tokens)
    table, cpu = run(env, deck, work)
    record = Record(env, read_waves(work / "waves.dat"))
    results = figures(env, record)
    drift = results["shortest_again"] - table["shortest_ref"]

    for name in ("length", "fine_lock", "trim", "length_thr2", "fine_thr2", "length_thr4", "fine_thr4"):
        print("%s = %d" % (name, results[name]))
    if "droop30_late" in results:
        print("droop30_late = %d" % results["droop30_late"])
    print("shortest_ns = %.4f" % (table["shortest"] * 1e9))
    print("longest_ns = %.4f" % (table["longest"] * 1e9))
    print("trip_pct = %.4f" % results["trip_pct"])
    print("trip5_pct = %.4f" % results["trip5_pct"])
    # Printed only. At thirty steps a period a nominal run at ff_1v89_m40c
    # with 2.5 ns read 25 ps more at the end than in the table.
    print("sample_drift_ps = %.2f" % (drift * 1e12))
    print("cycles = %d" % record.rises.size)
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, trip.TripError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
