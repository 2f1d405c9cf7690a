#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trip  # noqa: E402
from model.deck import DeckError, fill_deck  # noqa: E402
from model.waves import WaveformError, read_waves, wave  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
LIBRARY = ROOT / "build" / "detector_cosim" / "wale_detector_cosim.so"

# TIMING, IN PH0 PERIODS
STEPS_PER_CYCLE = 50
QUIET = 10e-9               # before ph0 starts, longer than the longest line settles after a load
PHASE = 0.7                 # reference edges after a rising edge of ph0, as in the deck
EDGE_TIME = 60e-12          # ph0's rise and fall, as in the deck
FIRST_EDGES = (0.25, 0.5, 0.75)
TURN_EDGES = (0.0, 0.5, 0.625, 4.5, 4.75, 5.25, 5.4, 5.55, 5.7, 5.85)
GATHER_END, DECISION = 3, 5   # edges that end the gathering and take the decision
TURN = 6.0
DECIDED = 5.32              # codes of a turn's decision are read here
READ_GUARD = 0.05           # a decision is read this long before the next edge
SETTLE = 1.0                # launches this soon after a code or droop change are left out
RECOVER = 2.0               # after the large droop
POLL = 4.0

# LINE
FINE_BASE = 617             # a fine code adds 1/617 of the delay at code 0, as the DLL assumes
FINE_LOW, FINE_HIGH = 16, 239
LENGTHS = 9
LONGEST_CODES = (8, 255)
SHORTEST_CODES = (0, 0)

# LOCK
THRESHOLD_LOW = 2           # code of the 2.5% setting
THRESHOLD_HIGH = 4          # code of the 5% setting
STEP_PCT = 1.25
SENSITIVITY = 1.3           # supply sensitivity assumed for the first estimate
SHARE_RATIO = 2.2           # share of code 4 over code 2, for the relock estimate
LAG = 100e-12               # delay past one period at which the sense amplifier turns late
START_BELOW = 3             # fine codes below the estimate at which a lock starts
SENSITIVITY_DROOP_PCT = 4.0
SEARCH_GAP = 2.0            # first step of the search past a reading, in fine codes
RUN_LIMIT = 3               # DLL steps one way that restart a line's search
SEARCH_LIMIT = 5            # windows a search reads before the line is left to the DLL
MAX_TURNS = 30

# RAMPS
RAMP_RATE = 0.05            # droop a period, in percent
RAMP_BELOW = 0.3            # a ramp starts this far below the trip expected
RAMP_REACH = 3.0            # a ramp gives up this far above its start
RETRY_DROP_PCT = 0.5
CLEAR = 2.0                 # periods at no droop before a ramp
LARGE_DROOP_PCT = 30.0
LARGE_DROOP_LAUNCHES = 3

LINES = ("a", "b")
FAILED_RUN = re.compile(r"^(Error|ERROR)\b|simulation aborted|Timestep too small|doAnalyses: TRAN: .*failed", re.M)
WAVES = ("ph0", "vtile", "launch_a", "launch_b", "dl_out_a", "dl_out_b", "late_a", "late_b", "thr_on_a", "thr_on_b",
         "seen_a", "seen_b")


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


# CODES

def clock_start(tclk):
    """Periods before ph0's first rising edge."""
    return float(max(2, np.ceil(QUIET / tclk)))


def code_delay(code, ratio):
    """Relative delay of a (length, fine) code, in the DLL's model of the line."""
    length, fine = code
    return ratio ** length * (FINE_BASE + fine)


def code_for(delay, code, measured, ratio):
    """Code whose delay is the given one, from a delay measured at another code.

    Within a length the delay goes as 617 + fine. Where the fine code falls
    outside the DLL's hop limits, the length moves by one at the given ratio.
    """
    if delay <= 0 or measured <= 0 or ratio <= 1:
        raise BenchError("code estimate from a delay of %.4g s at a ratio of %.4g" % (measured, ratio))
    length = code[0]
    fine = (FINE_BASE + code[1]) * delay / measured - FINE_BASE
    while fine > FINE_HIGH and length < LENGTHS - 1:
        length, fine = length + 1, (FINE_BASE + fine) / ratio - FINE_BASE
    while fine < FINE_LOW and length > 0:
        length, fine = length - 1, (FINE_BASE + fine) * ratio - FINE_BASE
    if not 0 <= fine <= 255:
        raise BenchError("no code reaches %.4g ns" % (delay * 1e9))
    return length, int(round(fine))


def tap_ratio(longest, shortest):
    """Delay ratio of neighbouring lengths, taken as even, from the longest and shortest codes."""
    if not 0 < shortest < longest:
        raise BenchError("shortest %.4g s and longest %.4g s give no tap ratio" % (shortest, longest))
    span = longest / shortest * FINE_BASE / (FINE_BASE + LONGEST_CODES[1])
    return span ** (1.0 / LONGEST_CODES[0])


def moves(codes, ratio):
    """Direction of each step in a line's list of codes: +1 longer, -1 shorter, 0 unchanged."""
    delays = [code_delay(code, ratio) for code in codes]
    return [int(np.sign(after - before)) for before, after in zip(delays, delays[1:])]


def landed(steps):
    """Whether a line's steps have turned round once, which a bang-bang loop does at its lock point."""
    taken = [step for step in steps if step]
    return any(first != second for first, second in zip(taken, taken[1:]))


def bits(name, value, width):
    if not 0 <= value < 2 ** width:
        raise BenchError("%s = %d does not fit %d bits" % (name, value, width))
    return [(value >> position) & 1 for position in range(width)]


def load_commands(codes, vdd):
    commands = []
    for line in LINES:
        length, fine = codes[line]
        for position, bit in enumerate(bits("length", length, 4)):
            commands.append("alter vload_len_%s%d dc = %g" % (line, position, bit * vdd))
        for position, bit in enumerate(bits("fine", fine, 8)):
            commands.append("alter vload_fine_%s%d dc = %g" % (line, position, bit * vdd))
    return commands


def parse_values(lines, names):
    """Values of 'name = value' lines printed by ngspice, in the order of names."""
    found = {}
    for line in lines:
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError("garbled value in ngspice's answer: %s" % line.strip()) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice did not print " + ", ".join(missing))
    return [found[name] for name in names]


# SIMULATOR

class Simulator:
    """An interactive ngspice run that the bench stops, alters and resumes."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-i", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.running = False
        self.marks = 0
        self.time = 0.0

    def command(self, lines):
        self.marks += 1
        mark = "bench-mark-%d" % self.marks
        try:
            self.process.stdin.write("\n".join(lines) + "\necho %s\n" % mark)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice stopped, see %s" % self.log.name) from None
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            answer.append(line)
        else:
            raise BenchError("ngspice stopped, see %s" % self.log.name)
        text = "".join(answer)
        if FAILED_RUN.search(text):
            raise BenchError("ngspice failed, see %s" % self.log.name)
        return answer

    def advance(self, until):
        self.command(["delete all", "stop when time > %.6e" % until, "resume" if self.running else "run"])
        self.running = True
        reached, = parse_values(self.command(["print time[length(time)-1]"]), ["time[length(time)-1]"])
        if reached < until:
            raise BenchError("the run ended at %.4g s, short of %.4g s" % (reached, until))
        self.time = reached

    def alter(self, values):
        self.command(["alter %s dc = %.12g" % (source, value) for source, value in values.items()])

    def last(self, nodes):
        names = ["v(%s)[length(time)-1]" % node for node in nodes]
        return parse_values(self.command(["print " + " ".join(names)]), names)

    def dump(self, path, nodes):
        self.command(["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      "wrdata %s %s" % (path, " ".join("v(%s)" % node for node in nodes))])
        try:
            return read_waves(path)
        except WaveformError as error:
            raise BenchError(str(error)) from None

    def finish(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            raise BenchError("ngspice exited with status %d, see %s" % (os.waitstatus_to_exitcode(status), self.log.name))
        return usage.ru_utime + usage.ru_stime

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# RECORD

class Record:
    """The dumped waveforms with ph0's rising edges and each line's launches and readings."""

    def __init__(self, waves, env):
        self.env = env
        self.time = wave(waves, "time")
        self.waves = waves
        half = env["vdd"] / 2
        times, directions = trip.crossings(self.time, wave(waves, "ph0"), half)
        self.rises = times[directions > 0]
        if self.rises.size < 4:
            raise BenchError("fewer than four edges of ph0 in the record")
        self.reads = {}
        self.launches = {}
        self.outputs = {}
        for line in LINES:
            self.launches[line] = trip.crossings(self.time, wave(waves, "launch_" + line), half)
            self.outputs[line] = trip.crossings(self.time, wave(waves, "dl_out_" + line), half)
            self.reads[line] = trip.edge_reads(self.time, wave(waves, "late_" + line), self.rises, half,
                                               READ_GUARD * env["tclk"])

    def droop(self, at):
        return 100 * (1 - np.interp(at, self.time, wave(self.waves, "vtile")) / self.env["vtile"])

    def level(self, name, at):
        return np.interp(at, self.time, wave(self.waves, name)) > self.env["vdd"] / 2

    def launches_between(self, line, start, stop):
        """Clock edge indices of the line's launches in a span whose two readings lie in the record."""
        edges, _ = trip.launch_edges(self.rises, self.launches[line])
        when = self.rises[edges]
        keep = (when >= start) & (when < stop) & (edges + 2 < self.reads[line].size)
        return edges[keep]

    def delays(self, line, start, stop):
        """Delays of the line's launches whose clock edges lie in a span, as (edge time, delay) pairs."""
        edges, directions = trip.launch_edges(self.rises, self.launches[line])
        chosen = np.flatnonzero((self.rises[edges] >= start) & (self.rises[edges] < stop))
        if chosen.size == 0:
            return np.empty(0), np.empty(0)
        delays = trip.output_delays(self.rises, self.launches[line], self.outputs[line],
                                    first=int(chosen[0]), count=int(chosen.size))
        return self.rises[edges[chosen]], delays


# BENCH

class Bench:
    def __init__(self, env, simulator, work):
        self.env = env
        self.sim = simulator
        self.work = work
        self.tclk = env["tclk"]
        self.vdd = env["vdd"]
        self.clock_start = clock_start(self.tclk)
        self.codes = {}
        self.code_times = []
        self.threshold = 0

    def at(self, periods):
        return periods * self.tclk

    def advance(self, until):
        """Run to a time, moved on past any edge of ph0 near it.

        An altered source at a stop just after a corner of ph0's pulse
        stalled the time step, so stops keep 0.02 periods clear of the edges.
        """
        phase = (until - self.at(self.clock_start)) / self.tclk * 2 % 1
        edge = EDGE_TIME / self.tclk * 2
        if until > self.at(self.clock_start) and (phase < edge + 0.04 or phase > 1 - 0.04):
            until += self.tclk / 2 * ((edge + 0.04 - phase) % 1)
        self.sim.advance(until)

    def reference_edges(self, until):
        edges = [self.at(first) for first in FIRST_EDGES]
        start = self.at(self.clock_start + PHASE - 0.5)
        count = int((until - start) / self.at(TURN)) + 1
        for turn in range(count):
            edges += [start + self.at(TURN * turn + offset) for offset in TURN_EDGES]
        return np.asarray(edges)

    def next_edge(self, after):
        edges = self.reference_edges(after + self.at(TURN))
        return float(edges[edges > after][0])

    def next_turn(self, after):
        start = self.at(self.clock_start + PHASE - 0.5)
        turns = np.ceil((after - start) / self.at(TURN))
        return start + self.at(TURN) * max(turns, 0)

    def record(self):
        return Record(self.sim.dump(self.work / "waves.dat", WAVES), self.env)

    def set_droop(self, level, rate=0.0):
        """Droop level from now, in percent, rising at a rate in percent a period."""
        ramp, = self.sim.last(["ramp"])
        self.sim.alter({"vdroop": level - ramp, "vrate": rate})

    def set_threshold(self, code):
        self.sim.alter({"vthreshold%d" % position: bit * self.vdd for position, bit in enumerate(bits("thr", code, 3))})
        self.threshold = code

    def read_codes(self):
        nodes = ["%s_%s%d" % (name, line, position) for line in LINES for name, width in (("len", 4), ("fine", 8))
                 for position in range(width)]
        values = dict(zip(nodes, self.sim.last(nodes)))
        codes = {}
        for line in LINES:
            length = sum(int(values["len_%s%d" % (line, k)] > self.vdd / 2) << k for k in range(4))
            fine = sum(int(values["fine_%s%d" % (line, k)] > self.vdd / 2) << k for k in range(8))
            codes[line] = (length, fine)
        return codes

    def load(self, codes):
        edge = self.next_edge(self.sim.time + self.at(0.02))
        self.sim.command(load_commands(codes, self.vdd))
        self.sim.alter({"vload": self.vdd})
        self.advance(edge + self.at(0.04))
        self.sim.alter({"vload": 0.0})
        self.codes = dict(codes)
        self.code_times.append((edge, dict(codes), "load"))

    # EXTREMES

    def start(self):
        self.advance(self.at(FIRST_EDGES[0] + 0.05))
        self.sim.alter({"vreset": self.vdd})
        self.load({"a": LONGEST_CODES, "b": SHORTEST_CODES})
        start = self.at(self.clock_start)
        stop = start + self.at(4.0)
        while True:
            self.advance_to_edge(stop)
            record = self.record()
            counts = [np.count_nonzero(record.outputs[line][0] > start) for line in LINES]
            if min(counts) >= 2:
                break
            if stop > start + self.at(30):
                raise BenchError("the lines gave %d and %d output edges in 30 periods" % tuple(counts))
            stop = self.sim.time + self.at(1.0)
        longest = trip.counted_delays(record.rises, record.launches["a"], record.outputs["a"], start, 2, self.tclk)
        shortest = trip.counted_delays(record.rises, record.launches["b"], record.outputs["b"], start, 2, self.tclk)
        return float(np.min(longest)), float(np.max(shortest))

    def advance_to_edge(self, after):
        """Run to just before the first reference edge after a time, where a load can be set up."""
        self.advance(self.next_edge(after) - self.at(0.05))

    # ESTIMATE

    def measure(self, codes, droop=0.0):
        """Each line's delay at its codes, the longer of one launch of each edge."""
        self.load(codes)
        self.set_droop(droop)
        begin = self.sim.time + self.at(SETTLE)
        self.advance_to_edge(begin + self.at(4.0) + 2 * self.tclk)
        record = self.record()
        delays = {}
        for line in LINES:
            _, found = record.delays(line, begin, begin + self.at(4.0))
            if found.size < 2:
                raise BenchError("line %s gave %d delays at %s" % (line, found.size, codes[line]))
            delays[line] = float(np.max(found))
        self.set_droop(0.0)
        return delays

    def estimate(self):
        """Start codes of each line for the first lock, from its delays at two codes.

        The threshold's share is taken as designed here, and the lock corrects
        it from the first windows. The supply sensitivity comes from a droop of
        SENSITIVITY_DROOP_PCT at the second pair of codes.
        """
        share = THRESHOLD_LOW * STEP_PCT / 100 * SENSITIVITY
        target = (self.tclk + LAG) / (1 + share)
        guess = code_for(target, SHORTEST_CODES, self.shortest, self.ratio)
        first = self.measure({"a": guess, "b": guess})
        second = {line: code_for(target, guess, first[line], self.ratio) for line in LINES}
        measured = self.measure(second)
        drooped = self.measure(second, SENSITIVITY_DROOP_PCT)
        start, self.sensitivity, self.slope = {}, {}, {}
        for line in LINES:
            code = second[line]
            if code[0] == guess[0] and abs(code[1] - guess[1]) >= 8 and measured[line] != first[line]:
                self.slope[line] = (code[0], (measured[line] - first[line]) / (code[1] - guess[1]))
            start[line] = self.aim(line, code, measured[line], target)
            self.sensitivity[line] = (drooped[line] / measured[line] - 1) / (SENSITIVITY_DROOP_PCT / 100)
            print("guess_delay_%s_ns = %.4f" % (line, first[line] * 1e9))
            print("start_delay_%s_ns = %.4f" % (line, measured[line] * 1e9))
            print("sensitivity_%s = %.3f" % (line, self.sensitivity[line]))
        return start

    def aim(self, line, code, delay, target):
        """Code of a line for a target delay, from its delay at a code.

        The fine step measured at the start serves at its own length, and the
        DLL's model of the line elsewhere.
        """
        if line in self.slope and self.slope[line][0] == code[0] and self.slope[line][1] > 0:
            fine = int(round(code[1] + (target - delay) / self.slope[line][1]))
            if FINE_LOW <= fine <= FINE_HIGH:
                return code[0], fine
        return code_for(target, code, delay, self.ratio)

    # LOCK

    def lock(self, start, threshold, target):
        """Both lines under the DLL's turns from their start codes, until each has turned round once.

        Each window's delay and reading bound the delay at which that line
        turns late. While the DLL's next code lies more than a code from the
        middle of those bounds, the bench loads the middle instead, as
        calibration would, at the edge of the decision, so the same line reads
        again in the next turn. Once both lines are left to the DLL, the
        landing codes are the DLL's own. A postponed window leaves the turn
        with the same line, so either line's codes are taken at every turn.
        """
        self.set_threshold(threshold)
        self.load(start)
        first = self.next_turn(self.sim.time + self.at(0.3))
        self.advance(first - self.at(0.2))
        self.sim.alter({"vtrack": self.vdd})
        history = {line: [start[line]] for line in LINES}
        bounds = {line: [0.0, np.inf] for line in LINES}
        gap = {line: SEARCH_GAP for line in LINES}
        searching = set(LINES)
        windows_read = {line: 0 for line in LINES}
        for turn in range(MAX_TURNS):
            begin = first + self.at(TURN * turn)
            if searching:
                self.advance(begin + self.at(TURN_EDGES[DECISION] - 0.03))
                record = self.record()
                line = self.window_line(record, begin)
                if line in searching:
                    code = history[line][-1]
                    delay, late = self.window(record, line, begin)
                    print("window_thr%d_%s_len%d_fine%d_ns = %.4f" % ((threshold, line) + code + (delay * 1e9,)))
                    if late:
                        bounds[line][1] = min(bounds[line][1], delay)
                    else:
                        bounds[line][0] = max(bounds[line][0], delay)
                    if bounds[line][0] >= bounds[line][1]:
                        # Readings near the decision point disagree, so only
                        # the latest is kept.
                        bounds[line] = [0.0, delay] if late else [delay, np.inf]
                    windows_read[line] += 1
                    low, high = bounds[line]
                    step = delay / (FINE_BASE + code[1])
                    if np.isfinite(high) and low > 0:
                        aimed = (low + high) / 2
                    elif late:
                        aimed = min(high - gap[line] * step, target[line])
                    else:
                        aimed = max(low + gap[line] * step, target[line])
                    gap[line] *= 2
                    code_aimed = self.aim(line, code, delay, aimed)
                    following = self.next_code(code, late)
                    near = abs(code_delay(code_aimed, self.ratio) / code_delay(following, self.ratio) - 1) <= 1.5 / FINE_BASE
                    if not (near and np.isfinite(high) and low > 0) and windows_read[line] < SEARCH_LIMIT:
                        codes = {name: history[name][-1] for name in LINES}
                        codes[line] = code_aimed
                        self.load(codes)
                        history[line] = [code_aimed]
                    else:
                        searching.discard(line)
            self.advance(begin + self.at(DECIDED))
            codes = self.read_codes()
            for line in LINES:
                if codes[line] != history[line][-1]:
                    history[line].append(codes[line])
                steps = [step for step in moves(history[line], self.ratio) if step]
                if line not in searching and len(steps) >= RUN_LIMIT and len(set(steps[-RUN_LIMIT:])) == 1:
                    # The DLL keeps stepping one way, so a reading that bounded
                    # the search was off: search again from where it stands.
                    searching.add(line)
                    windows_read[line] = 0
                    bounds[line] = [0.0, np.inf]
                    gap[line] = SEARCH_GAP
                    history[line] = [codes[line]]
            self.code_times.append((begin + self.at(TURN_EDGES[DECISION]), dict(codes), "turn"))
            if not searching and all(landed(moves(history[line], self.ratio)) for line in LINES):
                self.sim.alter({"vtrack": 0.0})
                self.codes = codes
                return codes, history, (first, begin + self.at(TURN))
        raise BenchError("the DLL did not land both lines within %d turns (%s)" % (MAX_TURNS, history))

    def window_line(self, record, begin):
        """The line whose threshold is in during a turn, or None where the window was postponed."""
        inside = [line for line in LINES if record.level("thr_on_" + line, np.array([begin + self.at(0.3)]))[0]]
        return inside[0] if len(inside) == 1 else None

    def window(self, record, line, begin):
        """Longer delay of a line's launches in its window, and the DLL's reading, seen at the end of the gather."""
        _, delays = record.delays(line, begin + self.at(TURN_EDGES[1]), begin + self.at(TURN_EDGES[GATHER_END] - 0.5))
        if delays.size < 2:
            raise BenchError("line %s has %d launches in its window at %.4g s" % (line, delays.size, begin))
        late = record.level("seen_" + line, np.array([begin + self.at(TURN_EDGES[GATHER_END] - 0.02)]))[0]
        return float(np.max(delays)), bool(late)

    @staticmethod
    def next_code(code, late):
        """The DLL's next code within a length, one fine code down when late and up when early."""
        return code[0], int(np.clip(code[1] + (-1 if late else 1), 0, 255))

    def windows(self, record, line, since):
        """The line's windows since a time: start, codes, and the longer delay of its launches there."""
        found = []
        times, directions = trip.crossings(record.time, wave(record.waves, "v(thr_on_%s)" % line), self.vdd / 2)
        for begin in times[(directions > 0) & (times > since)]:
            if begin + self.at(TURN_EDGES[DECISION]) > self.sim.time:
                continue
            _, delays = record.delays(line, begin + self.at(0.5), begin + self.at(4.0))
            codes = [codes for when, codes, _ in self.code_times if when < begin]
            if delays.size and codes:
                found.append((begin, codes[-1][line], float(np.max(delays))))
        return found

    def decision_point(self, record, line, span):
        """Delay at which the line turned late in the windows of a lock, between its last early and late reads."""
        early, late = [], []
        for begin, code, delay in self.windows(record, line, span[0]):
            after = [(codes[line], kind) for when, codes, kind in self.code_times if when > begin]
            if not after or after[0][1] == "load" or after[0][0] == code:
                continue
            shorter = code_delay(after[0][0], self.ratio) < code_delay(code, self.ratio)
            (late if shorter else early).append(delay)
        if not early or not late:
            raise BenchError("line %s has no early and late window to place its decision (%s; %s)"
                             % (line, self.windows(record, line, span[0]), self.code_times))
        return (max(early) + min(late)) / 2

    def share(self, record, span, line):
        """Delay the threshold adds to a line, as a share of the delay without it, over a lock.

        A launch counts with the threshold in when thr_on is high from a period
        before its clock edge to its output, and without it when thr_on is low
        over that time. Each delay is scaled by the DLL's model of the line at
        the codes in force.
        """
        edges, delays = record.delays(line, span[0], min(span[1], record.time[-1] - self.at(3.0)))
        on, off = [], []
        for edge, delay in zip(edges, delays):
            codes = [codes for when, codes, _ in self.code_times if when < edge - self.at(SETTLE)]
            moved = [when for when, _, _ in self.code_times if edge - self.at(SETTLE) <= when < edge + delay]
            if not codes or moved:
                continue
            state = record.level("thr_on_" + line, np.linspace(edge - self.tclk, edge + delay, 8))
            scaled = delay / code_delay(codes[-1][line], self.ratio)
            if np.all(state):
                on.append(scaled)
            elif not np.any(state):
                off.append(scaled)
        if len(on) < 2 or len(off) < 2:
            raise BenchError("line %s has %d launches with the threshold and %d without" % (line, len(on), len(off)))
        return float(np.mean(on) / np.mean(off) - 1)

    # RAMPS

    def ramp(self, start_pct, retries=1):
        """Droop of each line's first launch read late as vtile falls from start_pct.

        A reading near the trip can stay late for a few launches after the
        droop falls back, so each ramp starts after launches at no droop. A
        ramp whose first launches read late is run again from lower down.
        """
        self.set_droop(0.0)
        self.advance(self.sim.time + self.at(CLEAR))
        begin = self.sim.time
        self.set_droop(start_pct, RAMP_RATE)
        stop = begin
        while True:
            stop += self.at(POLL)
            self.advance(stop)
            record = self.record()
            readings = {line: self.ramp_readings(record, line, begin) for line in LINES}
            if any(np.any(reads[:2]) for _, reads in readings.values()) and retries:
                return self.ramp(start_pct - RETRY_DROP_PCT, retries - 1)
            if all(np.any(reads) for _, reads in readings.values()):
                break
            if RAMP_RATE * (stop - begin) / self.tclk > RAMP_REACH:
                raise BenchError("no late reading within %.1f points of the ramp's start at %.2f%%"
                                 % (RAMP_REACH, start_pct))
        self.set_droop(0.0)
        return {line: trip.launch_trip(levels, reads, first=2) for line, (levels, reads) in readings.items()}

    def ramp_readings(self, record, line, begin):
        edges = record.launches_between(line, begin + self.at(SETTLE), self.sim.time)
        if edges.size == 0:
            return np.empty(0), np.zeros(0, dtype=bool)
        levels = record.droop(record.rises[edges] + self.at(0.5))
        return levels, trip.launch_reads(record.reads[line], edges)

    def ramps(self, lock, first_start, threshold):
        """Trips of both lines at their lock and one fine code either side, each ramp started just below.

        One fine code moves a line's trip by about 1/617 of its delay over its
        supply sensitivity, which places the ramps either side of the first.
        """
        trips = {}
        base = self.ramp(first_start)
        for offset in (0, 1, -1):
            codes = {line: (lock[line][0], int(np.clip(lock[line][1] + offset, 0, 255))) for line in LINES}
            if offset:
                self.load(codes)
                shift = {line: 100 / FINE_BASE / self.sensitivity[line] for line in LINES}
                found = self.ramp(min(base[line] - offset * shift[line] for line in LINES) - RAMP_BELOW)
            else:
                found = base
            for line in LINES:
                trips[line, codes[line][1]] = found[line]
                print("trip_thr%d_%s_fine%d_pct = %.3f" % (threshold, line, codes[line][1], found[line]))
        self.load(lock)
        return trips

    def large_droop(self):
        """Launches of both lines that read early under a held 30% droop."""
        begin = self.sim.time
        self.set_droop(LARGE_DROOP_PCT)
        self.advance(begin + self.at(SETTLE + 2 * LARGE_DROOP_LAUNCHES + 3))
        record = self.record()
        early = 0
        for line in LINES:
            edges = record.launches_between(line, begin + self.at(SETTLE), self.sim.time)[:LARGE_DROOP_LAUNCHES]
            if edges.size < LARGE_DROOP_LAUNCHES:
                raise BenchError("line %s has %d launches read under the large droop" % (line, edges.size))
            if np.min(record.droop(record.rises[edges] + self.at(0.5))) < LARGE_DROOP_PCT - 1:
                raise BenchError("the large droop did not reach %.0f%%" % LARGE_DROOP_PCT)
            early += int(np.count_nonzero(~trip.launch_reads(record.reads[line], edges)))
        self.set_droop(0.0)
        self.advance(self.sim.time + self.at(RECOVER))
        return early


def run(env, deck, work):
    simulator = Simulator(deck, work / "detector.log")
    bench = Bench(env, simulator, work)
    results, locks, shares, histories = {}, {}, {}, {}
    try:
        longest, shortest = bench.start()
        bench.shortest = shortest
        bench.ratio = tap_ratio(longest, shortest)
        results["longest_ns"] = longest * 1e9
        results["shortest_ns"] = shortest * 1e9
        start = bench.estimate()

        # THRESHOLD AT 2.5%
        target = {line: env["tclk"] + LAG for line in LINES}
        locks[2], histories[2], span = bench.lock(start, THRESHOLD_LOW, target)
        record = bench.record()
        shares[2] = {line: bench.share(record, span, line) for line in LINES}
        decided = {line: bench.decision_point(record, line, span) for line in LINES}
        first = min(100 * shares[2][line] / bench.sensitivity[line] for line in LINES) - RAMP_BELOW
        trips2 = bench.ramps(locks[2], first, THRESHOLD_LOW)
        if env["corner"].startswith("ss") and abs(env["tclk"] - 1.25e-9) < 1e-12:
            results["droop30_early"] = bench.large_droop()

        # THRESHOLD AT 5%
        start = {}
        for line in LINES:
            relative = (1 + shares[2][line]) / (1 + SHARE_RATIO * shares[2][line])
            start[line] = bench.aim(line, locks[2][line], decided[line], decided[line] * relative)
        locks[4], histories[4], span = bench.lock(start, THRESHOLD_HIGH, decided)
        shares[4] = {line: bench.share(bench.record(), span, line) for line in LINES}
        first = min(100 * shares[4][line] / bench.sensitivity[line] for line in LINES) - RAMP_BELOW
        trips4 = bench.ramps(locks[4], first, THRESHOLD_HIGH)
    except (BenchError, trip.TripError, WaveformError):
        # The record up to the failure is kept for reading.
        try:
            simulator.dump(work / "waves.dat", WAVES + ("clear_a", "clear_b", "reference"))
        except BenchError:
            pass
        simulator.kill()
        raise
    cpu = simulator.finish()

    for line in LINES:
        print("decision_%s_ns = %.4f" % (line, decided[line] * 1e9))
        for threshold in (THRESHOLD_LOW, THRESHOLD_HIGH):
            print("lock_thr%d_%s_len = %d" % (threshold, line, locks[threshold][line][0]))
            print("lock_thr%d_%s_fine = %d" % (threshold, line, locks[threshold][line][1]))
            print("share_thr%d_%s_pct = %.3f" % (threshold, line, 100 * shares[threshold][line]))
            print("decisions_thr%d_%s = %d" % (threshold, line, len(histories[threshold][line]) - 1))
    results["trip_pct"] = trip.worst_trip(list(trips2.values()), THRESHOLD_LOW * STEP_PCT)
    results["trip5_pct"] = trip.worst_trip(list(trips4.values()), THRESHOLD_HIGH * STEP_PCT)
    results["cycles"] = (simulator.time - env["tclk"] * bench.clock_start) / env["tclk"]
    results["cpu_s"] = cpu
    return results


def main():
    env = environment()
    if not LIBRARY.exists():
        raise BenchError("%s is missing, run make detector-cosim" % LIBRARY)
    work = env["dir"] / "detector"
    work.mkdir(parents=True, exist_ok=True)
    tclk = env["tclk"]
    values = {"tclk": tclk, "stop": 1000 * tclk, "max_step": tclk / STEPS_PER_CYCLE,
              "clock_start": clock_start(tclk) * tclk, "phase": PHASE}
    tokens = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"],
              "$DETECTOR_LIBRARY": str(LIBRARY)}
    deck = fill_deck(DECK, work / DECK.name, values, tokens)
    results = run(env, deck, work)
    print("shortest_ns = %.4f" % results["shortest_ns"])
    print("longest_ns = %.4f" % results["longest_ns"])
    print("trip_pct = %.4f" % results["trip_pct"])
    print("trip5_pct = %.4f" % results["trip5_pct"])
    if "droop30_early" in results:
        print("droop30_early = %d" % results["droop30_early"])
    print("cycles = %d" % round(results["cycles"]))
    print("cpu_s = %.1f" % results["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, trip.TripError, WaveformError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
