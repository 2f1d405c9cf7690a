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
CLOCK_START = 2.0           # first rising edge of ph0
FIRST_EDGES = (0.25, 0.5, 0.75)
REFERENCE_HIGH = 0.04
EDGE_TIME = 60e-12          # ph0's rise and fall, as in the deck

# A turn of ten reference cycles lasts five periods and starts 0.25 periods
# before a rising edge of ph0. The line in its window launches on that edge
# and two periods later, with its threshold in for the whole flight, and reads
# each launch one period later. Near its decision point the sense amplifier
# decided up to 0.65 periods after its edge at tt, so cycles 1 and 2 gather
# from 1.6 to 4.15, and the codes change at 4.4, early in the line's next
# flight, whose readings no gathering takes. A reading is held until the next
# decision is made, so clear falls only once the readings before a gathering
# are replaced: the line's earlier launch read at 0.25, the other line's launch
# just after its own window read at 0.25, and the window's last reading, held
# to 4.25 and beyond, before cycle 6.
TURN = 5.0
TURN_LEAD = 0.25
TURN_EDGES = (0.0, 1.6, 2.0, 4.15, 4.25, 4.4, 4.65, 4.75, 4.85, 4.92)
GATHER_END, DECISION = 3, 5
# Five grids of turns, each a period after the last, give a turn in which line
# A launches TURN_LEAD into it every two periods, where one grid gives it every
# ten. The bench picks the grid at the start of each track.
GRIDS = 5
CODES_READ = 0.12           # codes are read this long after the decision edge
READ_GUARD = 0.05           # a decision is read this long before the next edge
DECIDED = 0.66              # and counts as made this long after its own edge
CODE_SETTLE = 0.25          # a launch this soon after a code or droop change is left out
LOAD_SETTLE = 0.6           # or after a load: a launch 0.43 periods after one from the longest code came 80 ps late
STEADY = 0.1                # droop in percent below which a launch counts as at no droop
POLL = 2.0

# LINE
FINE_BASE = 617             # a fine code adds 1/617 of the delay at code 0, as the DLL assumes
FINE_LOW, FINE_HIGH = 16, 239
LENGTHS = 9
RATIO_NOMINAL = 1.23        # the DLL's tap ratio before a search
LONGEST_CODES = (8, 255)
SHORTEST_CODES = (0, 0)
EDGES = (1, -1)

# LOCK
THRESHOLD_LOW = 2           # code of the 2.5% setting
THRESHOLD_HIGH = 4          # code of the 5% setting
STEP_PCT = 1.25
SHARE_PRIOR = 0.04          # threshold share of code 2 before a window has measured it
SHARE_RATIO = 2.2           # share of code 4 over code 2, before a window has measured it
# The sense amplifier turns late when the output comes later than a period
# plus its own clock delay, by about these amounts for a rising and a falling
# output. Only the start codes rest on them: every reading bounds the
# decision delay of its edge from then on.
DECISION_OFFSET = {1: -5e-12, -1: 30e-12}
BOUND_GAP = 1.5             # fine codes past a one-sided bound of the decision delay
FIRST_MOVE_LIMIT = 1        # fine codes between the DLL's code and the estimate after both lines' first windows that reload it
MOVE_LIMIT = 2              # and between them later, once the DLL keeps stepping one way
RUN_LIMIT = 3               # DLL steps one way after which an estimate further than that reloads a line
MAX_TURNS = 24

# RAMPS
RAMP_RATE = 0.05            # droop a period, in percent, which takes a launch of each edge every 0.2 points
NEAR = 0.3                  # points below the trip expected where a ramp starts
SENSITIVITY_PRIOR = 1.6     # supply sensitivity that places the first probe, before one is measured
EXTRAPOLATION = 0.1         # share of the distance from the probe to the trip taken off the ramp's start
SENSITIVITY_HIGH = 2.6      # the highest supply sensitivity, before a ramp has measured it
EARLY_SPAN = 0.1            # points below a known trip bound where the second launch of a paired ramp's lines comes
RAMP_REACH = 8.0            # a ramp gives up this far above its start
RETRY_DROP = 0.4
EARLY_FIRST = 2             # launches of a ramp that must read early
LARGE_DROOP_PCT = 30.0
LARGE_DROOP_LAUNCHES = 3

LINES = ("a", "b")
FAILED_RUN = re.compile(r"^(Error|ERROR)\b|simulation aborted|Timestep too small|doAnalyses: TRAN: .*failed", re.M)
WAVES = ("ph0", "vtile", "launch_a", "launch_b", "dl_out_a", "dl_out_b", "late_a", "late_b", "thr_on_a", "thr_on_b",
         "seen_a", "seen_b", "clear_a", "clear_b", "xsense_a.clk_d", "xsense_b.clk_d")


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

def code_delay(code, ratio):
    """Relative delay of a (length, fine) code, in the DLL's model of the line."""
    length, fine = code
    return ratio ** length * (FINE_BASE + fine)


def code_for(delay, code, measured, ratio, base=FINE_BASE):
    """Code whose delay is the given one, from a delay measured at another code.

    Within a length the delay goes as base + fine, 617 in the DLL's model.
    Where the fine code falls outside the DLL's hop limits, the length moves
    by one at the given ratio, in the DLL's model.
    """
    if delay <= 0 or measured <= 0 or ratio <= 1:
        raise BenchError("code estimate from a delay of %.4g s at a ratio of %.4g" % (measured, ratio))
    length = code[0]
    fine = (base + code[1]) * delay / measured - base
    if FINE_LOW <= fine <= FINE_HIGH:
        return length, int(round(fine))
    fine = (FINE_BASE + code[1]) * delay / measured - FINE_BASE
    while fine > FINE_HIGH and length < LENGTHS - 1:
        length, fine = length + 1, (FINE_BASE + fine) / ratio - FINE_BASE
    while fine < FINE_LOW and length > 0:
        length, fine = length - 1, (FINE_BASE + fine) * ratio - FINE_BASE
    if not 0 <= fine <= 255:
        raise BenchError("no code reaches %.4g ns" % (delay * 1e9))
    return length, int(round(fine))


def scaled(delay, code, other, ratio):
    """Delay at another code, from a delay at a code, in the DLL's model of the line."""
    return delay * code_delay(other, ratio) / code_delay(code, ratio)


def fine_base(references):
    """The base b of a delay that goes as b + fine within a length, from (code, delay) pairs of one edge.

    Pairs at one length 10 or more fine codes apart give b = (f2 d1 - f1 d2)
    / (d2 - d1). The mean is returned, or None where no pair gives one.
    """
    found = []
    for index, ((length, fine), delay) in enumerate(references):
        for (other_length, other_fine), other_delay in references[index + 1:]:
            if other_length == length and abs(other_fine - fine) >= 10 and other_delay != delay:
                found.append((other_fine * delay - fine * other_delay) / (other_delay - delay))
    return float(np.mean(found)) if found else None


def code_distance(code, other, ratio):
    """Fine codes from one code to another, through the DLL's model of the line."""
    return (code_delay(other, ratio) / code_delay(code, ratio) - 1) * (FINE_BASE + code[1])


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


def ramp_trip(launches, early_first):
    """Trip of a line's ramp from its launches in order, as (droop of the first late launch, lower bound).

    Each launch is (droop, direction, late). The trip counts only after
    early_first launches read early, and (None, droop) is returned where one
    reads late before that. The lower bound is the lower of the two edges'
    last early droops, since the first late launch bounds the earlier trip of
    the two edges from above only. (None, None) means no late launch yet.
    """
    last_early = {}
    for index, (droop, direction, late) in enumerate(launches):
        if not late:
            last_early[direction] = droop
            continue
        if index < early_first:
            return None, droop
        lower = min(last_early.get(edge, -np.inf) for edge in EDGES)
        return droop, lower
    return None, None


def decision_estimate(low, high, prior, gap):
    """Decision delay of an edge: the prior, kept a gap inside its bounds, or the middle of bounds closer than two gaps."""
    if low >= high:
        return (low + high) / 2
    margin = min(gap, (high - low) / 2) if np.isfinite(high - low) else gap
    return float(np.clip(prior, low + margin, high - margin))


def reference_events(tclk, stop, grid=0):
    """Reference edges of one grid as d_source lines: three before ph0 starts, then turns to the stop."""
    edges = [first * tclk for first in FIRST_EDGES]
    start = (CLOCK_START + 1 - TURN_LEAD + grid) * tclk
    for turn in range(int((stop - start) / (TURN * tclk)) + 1):
        edges += [start + (TURN * turn + offset) * tclk for offset in TURN_EDGES]
    lines = ["0 0s"]
    for edge in edges:
        lines += ["%.6e 1s" % edge, "%.6e 0s" % (edge + REFERENCE_HIGH * tclk)]
    return "\n".join(lines) + "\n"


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
        self.command(["delete all", "stop when time > %.12e" % until, "resume" if self.running else "run"])
        self.running = True
        reached, = parse_values(self.command(["print time[length(time)-1]"]), ["time[length(time)-1]"])
        # The time is printed to 13 digits, which can round it below the stop.
        if reached < until * (1 - 1e-11):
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
            self.process.stdin.write("rusage all\nquit\n")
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

    def cpu(self):
        """CPU seconds that ngspice has used so far."""
        fields = pathlib.Path("/proc/%d/stat" % self.process.pid).read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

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
            if self.time[-1] - self.rises[-1] >= DECIDED * env["tclk"]:
                # The decision on the last edge is in once the record runs past its latest time.
                late = self.level("late_" + line, np.array([self.time[-1]]))
                self.reads[line] = np.append(self.reads[line], late)

    def droop(self, at):
        return 100 * (1 - np.interp(at, self.time, wave(self.waves, "vtile")) / self.env["vtile"])

    def level(self, name, at):
        return np.interp(at, self.time, wave(self.waves, name)) > self.env["vdd"] / 2

    def clock_delay(self, line):
        """Delay from ph0's rising edge to the sense amplifier's own clock, the median of the record."""
        times, directions = trip.crossings(self.time, wave(self.waves, "xsense_%s.clk_d" % line), self.env["vdd"] / 2)
        rises = times[directions > 0]
        index = np.searchsorted(self.rises, rises) - 1
        keep = index >= 0
        if np.count_nonzero(keep) < 2:
            raise BenchError("the sense amplifier of line %s shows no clock" % line)
        return float(np.median(rises[keep] - self.rises[index[keep]]))

    def table(self, line, since, read=True):
        """The line's launches whose clock edge comes after since and whose output and first reading are in.

        Each row is (clock edge time, direction, delay, first reading, either
        reading or None where the second is not in yet). A launch is paired
        with the first output edge of its direction after its clock edge.
        With read false the rows hold every launch whose output is in, and no
        readings.
        """
        edges, directions = trip.launch_edges(self.rises, self.launches[line])
        out_times, out_directions = self.outputs[line]
        rows = []
        for edge, direction in zip(edges, directions):
            start = self.rises[edge]
            if start <= since or (read and edge + 1 >= self.reads[line].size):
                continue
            following = out_times[(out_times > start) & (out_directions == direction)]
            if following.size == 0:
                continue
            if not read:
                rows.append((float(start), int(direction), float(following[0] - start), None, None))
                continue
            first = bool(self.reads[line][edge + 1])
            if first:
                either = True
            elif edge + 2 < self.reads[line].size:
                either = bool(self.reads[line][edge + 2])
            else:
                either = None
            rows.append((float(start), int(direction), float(following[0] - start), first, either))
        return rows


# BENCH

class Bench:
    def __init__(self, env, simulator, work):
        self.env = env
        self.sim = simulator
        self.work = work
        self.tclk = env["tclk"]
        self.vdd = env["vdd"]
        self.ratio = RATIO_NOMINAL
        self.threshold = 0
        self.changes = []               # (time, lines, settle) of code, threshold and droop steps
        self.code_log = []              # (time, codes) from each change of codes on
        self.learned = {line: 0.0 for line in LINES}
        self.low = {line: {edge: -np.inf for edge in EDGES} for line in LINES}
        self.high = {line: {edge: np.inf for edge in EDGES} for line in LINES}
        self.out_reference = {line: {} for line in LINES}    # edge: (code, delay), threshold out, no droop
        self.in_reference = {line: {} for line in LINES}     # (threshold, edge): (code, delay)
        self.window_launches = {line: [] for line in LINES}
        self.out_history = {line: {edge: [] for edge in EDGES} for line in LINES}
        self.clock = {}
        self.sensitivity = {}
        self.grid = 0
        self.lower = {}                 # (line, code): lower bound of the trip of the line's last ramp there

    def at(self, periods):
        return periods * self.tclk

    # REFERENCE EDGES

    def turn_start(self, turn, grid=None):
        return self.at(CLOCK_START + 1 - TURN_LEAD + (self.grid if grid is None else grid) + TURN * turn)

    def next_turn(self, after, grid=None):
        turn = int(np.ceil((after - self.turn_start(0, grid)) / self.at(TURN)))
        return self.turn_start(max(turn, 0), grid)

    def next_edge(self, after):
        edges = [self.at(first) for first in FIRST_EDGES]
        turn = max(int(np.floor((after - self.turn_start(0)) / self.at(TURN))), 0)
        for index in (turn, turn + 1):
            edges += [self.turn_start(index) + self.at(offset) for offset in TURN_EDGES]
        edges = np.asarray(edges)
        return float(edges[edges > after][0])

    # RUN CONTROL

    def advance(self, until):
        """Run to a time, moved on past any edge of ph0 near it.

        An altered source at a stop just after a corner of ph0's pulse
        stalled the time step, so stops keep 0.02 periods clear of the edges.
        """
        start = self.at(CLOCK_START)
        phase = (until - start) / self.tclk * 2 % 1
        edge = EDGE_TIME / self.tclk * 2
        if until > start and (phase < edge + 0.04 or phase > 1 - 0.04):
            until += self.tclk / 2 * ((edge + 0.04 - phase) % 1)
        self.sim.advance(until)

    def record(self):
        record = Record(self.sim.dump(self.work / "waves.dat", WAVES), self.env)
        self.learn(record)
        return record

    def set_droop(self, level, rate=0.0):
        """Droop level from now, in percent, rising at a rate in percent a period."""
        ramp, = self.sim.last(["ramp"])
        self.sim.alter({"vdroop": level - ramp, "vrate": rate})
        self.changes.append((self.sim.time, LINES, self.at(CODE_SETTLE)))

    def droop_now(self):
        vtile, = self.sim.last(["vtile"])
        return 100 * (1 - vtile / self.env["vtile"])

    def set_threshold(self, code):
        self.sim.alter({"vthreshold%d" % position: bit * self.vdd for position, bit in enumerate(bits("thr", code, 3))})
        self.threshold = code
        self.changes.append((self.sim.time, LINES, self.at(CODE_SETTLE)))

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

    def load(self, codes, edge=None):
        """Both lines' codes through the DLL's load port, at the given reference edge or the next one."""
        if edge is None:
            edge = self.next_edge(self.sim.time + self.at(0.02))
        elif edge <= self.sim.time:
            raise BenchError("a load at %.4g s asked for at %.4g s" % (edge, self.sim.time))
        self.sim.command(load_commands(codes, self.vdd))
        self.sim.alter({"vload": self.vdd})
        self.advance(edge + self.at(0.04))
        self.sim.alter({"vload": 0.0})
        self.log_codes(edge, codes, LINES, LOAD_SETTLE)
        return edge

    def preload(self, codes):
        """Codes for both lines at the next reference edge, with the load held high while the DLL is not tracking.

        A load repeated on every edge keeps the codes and the DLL's outputs
        as without tracking, and needs no stop of its own.
        """
        edge = self.next_edge(self.sim.time + self.at(0.02))
        self.sim.command(load_commands(codes, self.vdd))
        self.sim.alter({"vload": self.vdd})
        self.log_codes(edge, codes, LINES, LOAD_SETTLE)
        return edge

    def log_codes(self, when, codes, lines, settle=CODE_SETTLE):
        previous = dict(self.code_log[-1][1]) if self.code_log else {}
        previous.update({line: codes[line] for line in lines})
        self.code_log.append((when, previous))
        self.changes.append((when, tuple(lines), self.at(settle)))

    def codes_at(self, when):
        """The codes in force at a time, or None before the first load."""
        found = None
        for time, codes in self.code_log:
            if time > when:
                break
            found = codes
        return found

    # LEARNING FROM LAUNCHES

    def learn(self, record):
        """Bounds of each edge's decision delay, and reference delays, from the launches not read before.

        A launch teaches only where its codes, threshold enable and droop held
        from a quarter period before its clock edge to its output. Its first
        reading bounds the decision delay of its edge: late above it, early
        below. Launches at the extreme codes and far from a period are left
        out, since their outputs pair with earlier launches and their readings
        alias.
        """
        for line in LINES:
            for start, direction, delay, first, _ in record.table(line, self.learned[line]):
                self.learned[line] = start
                span = (start - self.at(CODE_SETTLE), start + delay + self.at(0.05))
                codes = self.codes_at(span[0])
                if codes is None or codes[line] in (LONGEST_CODES, SHORTEST_CODES):
                    continue
                if any(start - settle < time <= span[1] and line in lines for time, lines, settle in self.changes):
                    continue
                if not 0.7 * self.tclk < delay < 1.6 * self.tclk:
                    continue
                # Bounds serve the lock, which reads at no droop
                state = record.level("thr_on_" + line, np.linspace(start, start + delay, 8))
                steady = np.max(np.abs(record.droop(np.array(span)))) <= STEADY
                if steady and not np.any(state):
                    self.bound(line, direction, delay, first)
                    self.out_reference[line][direction] = (codes[line], delay)
                    if codes[line] not in [code for code, _ in self.out_history[line][direction]]:
                        self.out_history[line][direction].append((codes[line], delay))
                elif steady and np.all(state):
                    self.in_reference[line][self.threshold, direction] = (codes[line], delay)
                    self.window_launches[line].append((start, direction, delay, first))

    def bound(self, line, direction, delay, late):
        if late:
            self.high[line][direction] = min(self.high[line][direction], delay)
        else:
            self.low[line][direction] = max(self.low[line][direction], delay)

    def learn_window(self, line, begin, late):
        """Bounds of the decision delays from a window, as the DLL read it.

        A window read early bounds both edges from below. One read late bounds
        from above only the edge whose own reading was late: a decision that
        came after the DLL's gathering ended reads late to the sense amplifier
        and early to the DLL, which this keeps apart.
        """
        for start, direction, delay, first in self.window_launches[line]:
            if begin < start < begin + self.at(TURN_EDGES[GATHER_END]) and (first or not late):
                self.bound(line, direction, delay, late)
        self.window_launches[line] = []

    def decision(self, line, direction):
        """Delay past which the line's launches of one edge read late, from its bounds and the prior."""
        prior = self.tclk + self.clock[line] + DECISION_OFFSET[direction]
        gap = BOUND_GAP * self.tclk / (FINE_BASE + 128)
        return decision_estimate(self.low[line][direction], self.high[line][direction], prior, gap)

    def share(self, line, threshold, direction):
        """Share of the threshold in a line's delay at one edge, measured where a window has been read."""
        inside = self.in_reference[line].get((threshold, direction))
        outside = self.out_reference[line].get(direction)
        if inside is None or outside is None:
            return None
        return inside[1] / scaled(outside[1], outside[0], inside[0], self.ratio) - 1

    def share_guess(self, line, threshold, direction):
        measured = self.share(line, threshold, direction)
        if measured is not None:
            return measured
        low = self.share(line, THRESHOLD_LOW, direction)
        base = low if low is not None else SHARE_PRIOR
        return base * threshold / THRESHOLD_LOW * (SHARE_RATIO / 2 if threshold > THRESHOLD_LOW else 1)

    def lock_code(self, line, threshold):
        """Code at which the line's window turns late, the lowest of its two edges."""
        best = None
        for direction in EDGES:
            inside = self.in_reference[line].get((threshold, direction))
            outside = self.out_reference[line].get(direction)
            if outside is None:
                outside = self.out_reference[LINES[1 - LINES.index(line)]].get(direction)
            if inside is not None:
                code, delay = inside
            elif outside is not None:
                code, delay = outside[0], outside[1] * (1 + self.share_guess(line, threshold, direction))
            else:
                continue
            found = code_for(self.decision(line, direction), code, delay, self.ratio, self.base(line, direction))
            if best is None or code_delay(found, self.ratio) < code_delay(best, self.ratio):
                best = found
        if best is None:
            raise BenchError("line %s has no delay to estimate its lock from" % line)
        return best

    def base(self, line, direction):
        """Base of the line's fine code at one edge, measured from its delays at no droop where it can be.

        The fine step at lock was smaller than the DLL's 1/617 at tt, which
        put a lock estimated 34 codes away 2.5 codes off.
        """
        for name in (line, LINES[1 - LINES.index(line)]):
            found = fine_base(self.out_history[name][direction])
            if found is not None and found > 0:
                return found
        return FINE_BASE

    def expected_trip(self, line, code, sensitivity=None):
        """Droop in percent at which the line at a code, threshold out, turns late."""
        found = np.inf
        for direction, (reference, delay) in self.out_reference[line].items():
            start = scaled(delay, reference, code, self.ratio)
            slope = sensitivity or self.sensitivity.get((line, direction), SENSITIVITY_HIGH)
            found = min(found, 100 * (self.decision(line, direction) / start - 1) / slope)
        if not np.isfinite(found):
            raise BenchError("line %s has no delay to expect its trip from" % line)
        return found

    # EXTREMES AND START

    def start(self):
        """Longest delay on line A and shortest on line B, with B moved near its lock meanwhile."""
        self.advance(self.at(FIRST_EDGES[0] + 0.05))
        self.sim.alter({"vreset": self.vdd})
        self.load({"a": LONGEST_CODES, "b": SHORTEST_CODES})
        begin = self.at(CLOCK_START)
        longest = shortest = None
        stop = begin + self.at(3.5)
        guess = None
        while longest is None or any(self.out_reference["b"].get(direction, (None,))[0] != guess for direction in EDGES):
            if stop > begin + self.at(30):
                raise BenchError("the start took more than 30 periods (longest %s, shortest %s, references %s)"
                                 % (longest, shortest, self.out_reference["b"]))
            self.advance(stop)
            record = self.record()
            if not self.clock:
                self.clock = {line: record.clock_delay(line) for line in LINES}
                edges, _ = trip.launch_edges(record.rises, record.launches["a"])
                self.launch_phase = float(record.rises[edges[0]] / self.tclk)
            counts = {line: np.count_nonzero(record.outputs[line][0] > begin) for line in LINES}
            if shortest is None and counts["b"] >= 2:
                shortest = float(np.max(trip.counted_delays(record.rises, record.launches["b"], record.outputs["b"],
                                                            begin, 2, self.tclk)))
                decided = min(self.decision("b", direction) for direction in EDGES)
                guess = code_for(decided / (1 + SHARE_PRIOR), SHORTEST_CODES, shortest, self.ratio)
                self.load({"a": LONGEST_CODES, "b": guess})
            if longest is None and counts["a"] >= 2:
                longest = float(np.min(trip.counted_delays(record.rises, record.launches["a"], record.outputs["a"],
                                                           begin, 2, self.tclk)))
            stop = self.sim.time + self.at(1.0)
        self.ratio = tap_ratio(longest, shortest)
        return longest, shortest

    # LOCK

    def lock(self, threshold):
        """Both lines under the DLL's turns, from estimated codes, until each has turned round once.

        Once both lines have been read in a window, the bench reloads a line
        whose estimate lies FIRST_MOVE_LIMIT codes or more from its code, as
        calibration would, once a lock, and later one whose steps keep one way
        and whose estimate lies further than MOVE_LIMIT. The reload keeps the
        order of turns, so it costs no window. The landing codes are the DLL's
        own. The bench stops once a turn, before the decision edge, and reads
        the codes of the turns before; where the window's reading would land
        both lines, it stops after the edge too.
        """
        self.set_threshold(threshold)
        start = {line: self.lock_code(line, threshold) for line in LINES}
        history = {line: [start[line]] for line in LINES}
        first = self.track(self.sim.time, start)
        read = set()
        checked = False
        loads = turns = taken = 0
        while taken < MAX_TURNS:
            begin = first + self.at(TURN * turns)
            turns += 1
            taken += 1
            decision_edge = begin + self.at(TURN_EDGES[DECISION])
            self.advance(decision_edge - self.at(0.03))
            self.update_history(history, begin - self.at(TURN - TURN_EDGES[DECISION]))
            record = self.record()
            line = self.window_line(record, begin)
            if line is None:
                continue
            gathered = np.array([begin + self.at(TURN_EDGES[GATHER_END] - 0.02)])
            late = record.level("seen_" + line, gathered)[0]
            other = LINES[1 - LINES.index(line)]
            print("window_thr%d_%s_len%d_fine%d = %d" % ((threshold, line) + history[line][-1] + (late,)))
            self.learn_window(line, begin, late)
            read.add(line)
            if read == set(LINES):
                first_check, checked = not checked, True
                reload = {}
                for name in LINES:
                    estimate = self.lock_code(name, threshold)
                    steps = [step for step in moves(history[name], self.ratio) if step]
                    running = len(steps) >= RUN_LIMIT and len(set(steps[-RUN_LIMIT:])) == 1
                    distance = abs(code_distance(history[name][-1], estimate, self.ratio))
                    if (distance >= FIRST_MOVE_LIMIT and first_check) or (running and distance > MOVE_LIMIT):
                        reload[name] = estimate
                if reload:
                    # The DLL restarts with line A in a turn in which A launches
                    # just after the threshold goes in.
                    self.sim.alter({"vtrack": 0.0})
                    codes = {name: reload.get(name, history[name][-1]) for name in LINES}
                    history = {name: [codes[name]] for name in LINES}
                    first = self.track(self.sim.time - self.at(0.05), codes)
                    turns = 0
                    read = set()
                    loads += 1
                    continue
            length, fine = history[line][-1]
            if record.level("seen_" + other, gathered)[0] or not FINE_LOW < fine < FINE_HIGH:
                continue
            expected = {name: list(codes) for name, codes in history.items()}
            expected[line].append((length, fine - 1 if late else fine + 1))
            if all(landed(moves(expected[name], self.ratio)) for name in LINES):
                self.advance(decision_edge + self.at(CODES_READ))
                self.update_history(history, decision_edge)
                if all(landed(moves(history[name], self.ratio)) for name in LINES):
                    self.sim.alter({"vtrack": 0.0})
                    return {name: history[name][-1] for name in LINES}, loads
        raise BenchError("the DLL did not land both lines within %d turns (%s)" % (MAX_TURNS, history))

    def update_history(self, history, decided):
        """Each line's list of codes, with the DLL's codes now where they changed at the decision edge given."""
        codes = self.read_codes()
        changed = [name for name in LINES if codes[name] != history[name][-1]]
        for name in changed:
            history[name].append(codes[name])
        if changed:
            self.log_codes(decided, codes, changed)

    def track(self, after, codes=None):
        """Track from the first turn after a time in which line A launches TURN_LEAD into the turn.

        A turn of five periods hands the next one to line B, which then
        launches at the same place, so every window reads two launches made
        with the threshold in. A line that takes two turns in a row, after a
        load or a postponement, launches a period later in the second. Codes
        given are loaded at the decision edge of the turn before.
        """
        earliest = max(after + self.at(TURN - TURN_EDGES[DECISION] + 0.05),
                       self.sim.time + self.at(TURN - TURN_EDGES[DECISION] + 0.02))
        starts = []
        for grid in range(GRIDS):
            begin = self.next_turn(earliest, grid)
            if round(begin / self.tclk + TURN_LEAD - self.launch_phase) % 2:
                begin += self.at(TURN)
            starts.append((begin, grid))
        begin, grid = min(starts)
        if grid != self.grid:
            # Track is low, so an edge cut short by the change does nothing.
            self.sim.alter({"vgrid%d" % self.grid: 0.0, "vgrid%d" % grid: self.vdd})
            self.grid = grid
        if codes is not None:
            self.load(codes, begin - self.at(TURN - TURN_EDGES[DECISION]))
        # Between the last edge of the turn before and the first of this one
        self.advance(begin - self.at((TURN - TURN_EDGES[-1]) / 2))
        self.sim.alter({"vtrack": self.vdd})
        return begin

    def next_launch(self, line, after):
        """Clock edge of the line's first launch after a time."""
        phase = self.launch_phase + LINES.index(line)
        return self.at(phase + 2 * np.ceil((after / self.tclk - phase) / 2 - 1e-9))

    def window_line(self, record, begin):
        """The line whose threshold is in during a turn, or None where the window was postponed."""
        inside = [line for line in LINES if record.level("thr_on_" + line, np.array([begin + self.at(0.5)]))[0]]
        return inside[0] if len(inside) == 1 else None

    # RAMPS

    def ramp(self, codes, probe, expected=None):
        """Droop of each line's first launch read late as vtile falls, threshold out, at the given codes.

        Where asked, the droop is first held near the trips expected for two
        launches of each line, which measure each edge's supply sensitivity
        there. The ramp then starts NEAR points below the lowest trip expected,
        or where each line's second launch comes EARLY_SPAN points below the
        lower bound given for it, and rises at RAMP_RATE. A line's trip counts
        only after EARLY_FIRST launches of the ramp read early. Where one reads
        late before that, the ramp starts again lower down. Once one line has tripped, the droop
        steps up to NEAR points below the other's trip where that lies further
        on.
        """
        begin = self.preload(codes)
        reach = 0.0
        if probe:
            # The probe sits at the trip expected, since the sensitivity rises
            # with the droop. Its delays serve even above the trip.
            level = min(self.expected_trip(line, codes[line], None if self.sensitivity else SENSITIVITY_PRIOR)
                        for line in LINES)
            self.set_droop(level)
            begin = max(self.sim.time, begin)
            launches = {}
            # Two launches of each line take about five periods.
            wait = 2 * POLL
            while min(len(found) for found in launches.values()) < 2 if launches else True:
                self.advance(self.sim.time + self.at(wait))
                wait = 0.5
                record = self.record()
                # The delays alone serve here, before the launches are read.
                launches = {line: [(start, direction, level, delay, False) for start, direction, delay, _, _
                                   in record.table(line, begin + self.at(CODE_SETTLE), read=False)]
                            for line in LINES}
            for line in LINES:
                self.update_sensitivity(line, codes[line], launches[line])
            reach = level
        if expected is None:
            # The sensitivity rises with the droop, so a trip expected far
            # above the probe comes early.
            expected = {line: self.expected_trip(line, codes[line]) for line in LINES}
            margin = NEAR + EXTRAPOLATION * max(min(expected.values()) - reach, 0.0)
            # The droop rises from now, so the start is set back by the wait for the codes.
            lead = RAMP_RATE * max(begin - self.sim.time, 0.0) / self.tclk
            level = max(0.0, min(expected.values()) - margin - lead)
        else:
            # Each line's second launch at the new codes, halfway through its
            # flight, stays EARLY_SPAN below the bound.
            settled = max(begin, self.sim.time) + self.at(CODE_SETTLE)
            level = max(0.0, min(expected[line] - EARLY_SPAN - RAMP_RATE * (self.next_launch(line, settled)
                                 + self.at(2.5) - self.sim.time) / self.tclk for line in LINES))
        trips = {}
        for attempt in range(3):
            found = self.ramp_from(codes, level, begin, expected, trips)
            if len(trips) == len(LINES):
                return trips
            level = max(0.0, found - RETRY_DROP * (attempt + 1))
        raise BenchError("the ramps at %s read late at their start three times" % codes)

    def ramp_from(self, codes, level, changed, expected, trips):
        """One ramp from a level, which adds the trips it finds to those given.

        It returns where all are found, or with the droop of a launch read late
        too soon after the start.
        """
        self.set_droop(level, RAMP_RATE)
        begin = max(self.sim.time, changed)
        since = {line: begin for line in LINES}
        wait = POLL
        while True:
            self.advance(self.sim.time + self.at(wait))
            record = self.record()
            now = self.droop_now()
            for line in LINES:
                if line in trips:
                    continue
                launches = self.ramp_launches(record, line, since[line])
                found, lower = ramp_trip([(droop, direction, late) for _, direction, droop, _, late in launches],
                                         EARLY_FIRST)
                if found is None and lower is not None:
                    return lower
                if found is not None:
                    trips[line] = found
                    # An edge with no early launch on the ramp is taken two of
                    # its launches back.
                    self.lower[line, codes[line]] = max(lower, found - 8 * RAMP_RATE)
            if len(trips) == len(LINES):
                return None
            if now > level + RAMP_REACH:
                raise BenchError("no late reading within %.1f points of the ramp's start at %.2f%%" % (RAMP_REACH, level))
            ahead = min(expected[line] for line in LINES if line not in trips)
            if trips and ahead - NEAR > now + 3 * RAMP_RATE * POLL:
                self.set_droop(ahead - NEAR, RAMP_RATE)
                since = {line: self.sim.time for line in LINES}
                now = ahead - NEAR
            # The ramp is next read about when the nearest trip comes, and
            # then each period, since a late reading ends it.
            wait = float(np.clip((ahead - now) / RAMP_RATE, 1.0, 3 * POLL))

    def ramp_launches(self, record, line, begin):
        """The line's launches of a ramp with both readings in: (clock edge, direction, droop, delay, late)."""
        found = []
        for start, direction, delay, _, either in record.table(line, begin + self.at(CODE_SETTLE)):
            if either is None:
                break
            droop = float(record.droop(np.array([start + self.at(0.5)]))[0])
            found.append((start, direction, droop, delay, either))
        return found

    def slope(self, line):
        """The line's supply sensitivity, the larger of its edges'."""
        return max(self.sensitivity.get((line, direction), 0.0) for direction in EDGES) or SENSITIVITY_HIGH

    def update_sensitivity(self, line, code, launches):
        """Supply sensitivity of each edge of the line from its latest launch against its delay at no droop."""
        for _, direction, droop, delay, _ in launches[-2:]:
            if droop >= 0.5 and direction in self.out_reference[line]:
                reference, base = self.out_reference[line][direction]
                self.sensitivity[line, direction] = (delay / scaled(base, reference, code, self.ratio) - 1) / (droop / 100)

    def ramps(self, lock, threshold):
        """Trips of both lines at their lock and one fine code either side, paired on three ramps.

        Both lines take the same offset from their lock on a ramp, so that
        their trips come close together.
        """
        trips = {}
        for offset in (0, -1, 1):
            codes = {line: (lock[line][0], int(np.clip(lock[line][1] + offset, 0, 255))) for line in LINES}
            expected = None
            if offset:
                # A longer code moves a line's trip down by about 1/(617 + fine)
                # of its delay over its sensitivity, from the trip's lower bound
                # at lock. A shorter one is taken to leave it, since the fine
                # step at ff moved a trip by less than that.
                expected = {line: self.lower[line, lock[line]] + min(0.0, 100 * (code_delay(lock[line], self.ratio)
                            / code_delay(codes[line], self.ratio) - 1) / self.slope(line)) for line in LINES}
            found = self.ramp(codes, offset == 0, expected)
            for line in LINES:
                trips[line, codes[line][1]] = found[line]
                print("trip_thr%d_%s_fine%d_pct = %.3f" % (threshold, line, codes[line][1], found[line]))
                print("trip_thr%d_%s_fine%d_above_pct = %.3f" % (threshold, line, codes[line][1],
                                                                 self.lower[line, codes[line]]))
        self.preload(lock)
        self.set_droop(0.0)
        return trips

    def large_droop(self):
        """Launches of both lines that read early under a held 30% droop."""
        self.set_droop(LARGE_DROOP_PCT)
        begin = max(self.sim.time, self.code_log[-1][0])
        self.advance(begin + self.at(2 * LARGE_DROOP_LAUNCHES + 5))
        record = self.record()
        early = 0
        for line in LINES:
            launches = self.ramp_launches(record, line, begin)[:LARGE_DROOP_LAUNCHES]
            if len(launches) < LARGE_DROOP_LAUNCHES:
                raise BenchError("line %s has %d launches read under the large droop" % (line, len(launches)))
            if min(droop for _, _, droop, _, _ in launches) < LARGE_DROOP_PCT - 1:
                raise BenchError("the large droop did not reach %.0f%%" % LARGE_DROOP_PCT)
            early += sum(1 for _, _, _, _, late in launches if not late)
        self.set_droop(0.0)
        return early


def run(env, deck, work):
    simulator = Simulator(deck, work / "detector.log")
    bench = Bench(env, simulator, work)
    results, locks, shares, loads = {}, {}, {}, {}
    phases = []

    def phase(name):
        phases.append((name, simulator.time / env["tclk"] - CLOCK_START, simulator.cpu()))

    try:
        phase("setup")
        longest, shortest = bench.start()
        phase("start")
        results["longest_ns"] = longest * 1e9
        results["shortest_ns"] = shortest * 1e9
        results["start_cycles"] = simulator.time / env["tclk"] - CLOCK_START

        # THRESHOLD AT 2.5%
        locks[2], loads[2] = bench.lock(THRESHOLD_LOW)
        phase("lock2")
        shares[2] = {line: [bench.share(line, THRESHOLD_LOW, direction) for direction in EDGES] for line in LINES}
        trips2 = bench.ramps(locks[2], THRESHOLD_LOW)
        phase("ramps2")
        if env["corner"].startswith("ss") and abs(env["tclk"] - 1.25e-9) < 1e-12:
            results["droop30_early"] = bench.large_droop()
            phase("droop30")

        # THRESHOLD AT 5%
        locks[4], loads[4] = bench.lock(THRESHOLD_HIGH)
        phase("lock4")
        shares[4] = {line: [bench.share(line, THRESHOLD_HIGH, direction) for direction in EDGES] for line in LINES}
        trips4 = bench.ramps(locks[4], THRESHOLD_HIGH)
        phase("ramps4")
    except (BenchError, trip.TripError, WaveformError):
        # The record up to the failure is kept for reading.
        try:
            simulator.dump(work / "waves.dat", WAVES)
        except BenchError:
            pass
        simulator.kill()
        raise
    cpu = simulator.finish()
    for (_, cycles, used), (name, after, spent) in zip(phases, phases[1:]):
        print("phase_%s_cycles = %.1f" % (name, after - cycles))
        print("phase_%s_cpu_s = %.1f" % (name, spent - used))
    print("phase_setup_cpu_s = %.1f" % phases[0][2])

    for line in LINES:
        for direction, name in zip(EDGES, ("rise", "fall")):
            print("decision_%s_%s_ns = %.4f" % (line, name, bench.decision(line, direction) * 1e9))
        for threshold in (THRESHOLD_LOW, THRESHOLD_HIGH):
            print("lock_thr%d_%s_len = %d" % (threshold, line, locks[threshold][line][0]))
            print("lock_thr%d_%s_fine = %d" % (threshold, line, locks[threshold][line][1]))
            for direction, share in zip(("rise", "fall"), shares[threshold][line]):
                if share is not None:
                    print("share_thr%d_%s_%s_pct = %.3f" % (threshold, line, direction, 100 * share))
        for direction, name in zip(EDGES, ("rise", "fall")):
            print("sensitivity_%s_%s = %.3f" % (line, name, bench.sensitivity.get((line, direction), np.nan)))
    for threshold in (THRESHOLD_LOW, THRESHOLD_HIGH):
        print("reloads_thr%d = %d" % (threshold, loads[threshold]))
    results["trip_pct"] = trip.worst_trip(list(trips2.values()), THRESHOLD_LOW * STEP_PCT)
    results["trip5_pct"] = trip.worst_trip(list(trips4.values()), THRESHOLD_HIGH * STEP_PCT)
    results["cycles"] = simulator.time / env["tclk"] - CLOCK_START
    results["cpu_s"] = cpu
    return results


def main():
    env = environment()
    if not LIBRARY.exists():
        raise BenchError("%s is missing, run make detector-cosim" % LIBRARY)
    work = env["dir"] / "detector"
    work.mkdir(parents=True, exist_ok=True)
    tclk = env["tclk"]
    stop = 1000 * tclk
    for grid in range(GRIDS):
        (work / ("reference%d.txt" % grid)).write_text(reference_events(tclk, stop, grid))
    values = {"tclk": tclk, "stop": stop, "max_step": tclk / STEPS_PER_CYCLE, "clock_start": CLOCK_START * tclk}
    tokens = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"],
              "$DETECTOR_LIBRARY": str(LIBRARY), "$DETECTOR_WORK": str(work)}
    deck = fill_deck(DECK, work / DECK.name, values, tokens)
    results = run(env, deck, work)
    print("shortest_ns = %.4f" % results["shortest_ns"])
    print("longest_ns = %.4f" % results["longest_ns"])
    print("trip_pct = %.4f" % results["trip_pct"])
    print("trip5_pct = %.4f" % results["trip5_pct"])
    if "droop30_early" in results:
        print("droop30_early = %d" % results["droop30_early"])
    print("start_cycles = %.1f" % results["start_cycles"])
    print("cycles = %d" % round(results["cycles"]))
    print("cpu_s = %.1f" % results["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, trip.TripError, WaveformError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
