import collections
import copy
import functools
import heapq
import math
import os
import pathlib
import sys

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, Timer

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop_model import LINES, Loop, Params, Ring, seen_next, stretch_request  # noqa: E402

# REGISTERS
RATIO, DROOP, CTRL, BAND, STATUS, PUMP = range(6)
LOCK_BIT, LOL_BIT, CAL_DONE_BIT, CAL_FAIL_BIT, DLL_LOCK_BIT, ERR_BIT = (1 << k for k in range(6))
RECAL = 0x01
MID_TAP = 5
STRETCH_ENABLE = 0x08

# TIMING
T_REF_PS = 20_000
BUS_OFFSET_PS = T_REF_PS // 2        # bus changes on the falling edge of ref_clk
WIDE_DELAY_PS = 1_500                # window flop settles after its 1 ns window
SENSE_TIME_PS = T_REF_PS // 2        # seen and the stretch request, mid-period
EDGE_SETTLE_PS = 1                   # outputs read just after the reference edge
PICKER_LATENCY_CYCLES = 2            # picker's own latency in ring cycles
PHASES = 10
FIRST_LOCK_CYCLES = 32
PROGRESS_CYCLES = 10_000
READ_INTERVAL = 16                   # reference cycles between the detector's turns
POSTPONE_LIMIT = 8                   # windows postponed in a row at most
LOAD_MASK_CYCLES = 2                 # detect low while loaded codes settle
LINE_RELOCK_CYCLES = 1000            # search of both lines, about 250 cycles
WINDOW_CHANGE_CYCLES = 6             # a window's codes change by its sixth cycle

# LIMITS BY COUNT
CALIBRATION_CYCLES = 400_000
RELOCK_CYCLES = 400                  # 8 us, the re-lock time-out of loss of lock
SETTLED_FREQUENCY = 1e-3
MASKED_CYCLES = 2
WATCHDOG_CYCLES = 6                  # four missed fb_clk cycles and the synchronizer's two
PAIR_PHASES = 8                      # write pairs at k/8 of the fb_clk period
MIN_PHASES = 5
DISTINCT_PHASE = 0.05                # fb_clk periods
MAX_PHASE_GAP = 0.25

# STATED SCENARIOS
# Kvco at 800 MHz from the vco bench (README results, schematic, relative per volt)
CORNER_KVCO = {"tt": 0.588, "ss_1v71_125c": 0.365, "ff_1v89_m40c": 0.791}
DESIGN_GAIN = 42e-6 * 0.6           # pump current times relative Kvco of the loop design (A/V)
GAIN_TOLERANCE = 0.08
ALIGNED_BAND = 8                     # first trial of the band search
ALIGNED_OFFSET = 0.005               # that band's ring sits 0.5% above the aligned ratio
SLOW_RING_TOP = 0.9                  # slow ring: band 0 at 1.4 V reaches 90% of 800 MHz
THRESHOLD_CODE = 2
THRESHOLD_WINDOW = (0.015, 0.035)
SUPPLY_STEP = 0.05
SUPPLY_STEP_CYCLES = 5_000           # 100 us
STRETCH_RELEASE_CYCLES = 2_000       # 40 us
MIN_PULSE = 0.45
HOLD_SETTLE_PS = 100_000             # vctrl recovers the pump's drop on R within ten R C2 time constants
CODE_NAMES = ("n", "band", "icp", "hold", "preset", "vpreset", "len_a", "fine_a", "len_b", "fine_b", "thr",
              "thr_on_a", "thr_on_b", "div_rst_n")
OUTPUT_NAMES = CODE_NAMES + ("clear_a", "clear_b", "detect_a", "detect_b", "stretch_en", "clk_en", "lock", "lol")


def corner_params(params, kvco):
    """Ring curves turned about their mid point so that Kvco at 800 MHz is the corner's."""
    ring = Ring(params)
    measured = relative_kvco(params, ring, best_band(params, ring, 16 * params.fref), 16 * params.fref)
    scale = kvco / measured
    curves = {}
    for band, (vctrl, freq) in params.band_curves.items():
        middle = ring.frequency(band, mid_tap(params))
        curves[band] = (list(vctrl), [middle + scale * (f - middle) for f in freq])
    scenario = copy.deepcopy(params)
    scenario.band_curves = curves
    scenario.source = "%s, Kvco turned to %.3f per volt at 800 MHz" % (params.source, kvco)
    return scenario


def scaled_params(params, scale, note):
    scenario = copy.deepcopy(params)
    scenario.band_curves = {band: (list(vctrl), [scale * f for f in freq])
                            for band, (vctrl, freq) in params.band_curves.items()}
    scenario.source = "%s, ring scaled by %.4f (%s)" % (params.source, scale, note)
    return scenario


def mid_tap(params, offset=0):
    return params.preset_taps[MID_TAP + offset]


def best_band(params, ring, target):
    return min(ring.bands(), key=lambda band: abs(ring.frequency(band, mid_tap(params)) / target - 1))


def bracketing_bands(params, ring, target):
    """Bands either side of the target at the mid tap, the two that a search by counts may pick."""
    middle = {band: ring.frequency(band, mid_tap(params)) for band in ring.bands()}
    faster = [band for band in middle if middle[band] >= target]
    slower = [band for band in middle if middle[band] < target]
    found = set()
    if faster:
        found.add(min(faster, key=middle.get))
    if slower:
        found.add(max(slower, key=middle.get))
    return found


def relative_kvco(params, ring, band, target):
    """Gain between the taps either side of mid, as calibration counts it, relative to the target."""
    high = ring.frequency(band, mid_tap(params, 1))
    low = ring.frequency(band, mid_tap(params, -1))
    return (high - low) / (mid_tap(params, 1) - mid_tap(params, -1)) / target


def pump_current(params, code):
    up = float(np.interp(mid_tap(params), params.icp_vctrl, params.icp_up[code]))
    down = float(np.interp(mid_tap(params), params.icp_vctrl, params.icp_dn[code]))
    return (up + down) / 2


class Bench:
    """The RTL in closed loop with the model, one reference period at a time."""

    def __init__(self, dut, params, vtile):
        self.dut = dut
        self.params = params
        self.vtile_nominal = vtile
        self.vtile = vtile
        self.reference_on = True
        self.loop = None
        self.now = 0
        self.events = []
        self.order = 0
        self.bus = collections.deque()
        self.bus_active = None
        self.reads = []
        self.history = []
        self.fb_rises = collections.deque(maxlen=4096)
        self.code_changes = []
        self.flag_changes = []
        self.stretch = 0
        self.stretch_start = None
        self.stretch_release = None
        self.stretch_times = []
        self.late_times = []
        self.seen = {name: 0 for name in LINES}
        self.pairs = {}
        self.gains = {}
        self.trace_parts = []
        self.problems = []
        self.started = False

    # DRIVE

    def schedule(self, time, name, value):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, name, value))

    def set(self, name, value):
        getattr(self.dut, name).value = value
        if name == "stretch":
            self.stretch_times.append((self.now, value))

    async def start(self):
        for name in ("ref_clk", "fb_clk", "cfg_we", "cfg_re", "wide", "seen_a", "seen_b", "stretch"):
            self.set(name, 0)
        self.dut.cfg_addr.value = 0
        self.dut.cfg_wdata.value = 0
        self.dut.rst_n.value = 1
        await Timer(T_REF_PS // 2, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(T_REF_PS // 2, unit="ps")
        self.now = int(get_sim_time(unit="ps"))

    def outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in OUTPUT_NAMES}

    def new_loop(self):
        """The model from the ladder tap that the reset sequencer presets."""
        out = self.outputs()
        tap = self.params.preset_taps[min(out["vpreset"], len(self.params.preset_taps) - 1)]
        ratio = out["n"] if 8 <= out["n"] <= 16 else 16
        self.loop = Loop(self.params, ratio, out["band"], out["icp"], tap, vtile=self.vtile)
        self.loop.time = self.now * 1e-12

    async def period(self, stretch_ps=0):
        """One reference period, lengthened by stretch_ps to step the reference phase.

        The outputs are read just after the reference edge, so the clear,
        detect and threshold of a cycle act on that cycle's launches.
        """
        start = self.now
        length = T_REF_PS + stretch_ps
        while self.events and self.events[0][0] <= start:
            self.apply(heapq.heappop(self.events))
        if self.reference_on:
            self.set("ref_clk", 1)
            self.schedule(start + T_REF_PS // 2, "ref_clk", 0)
        await Timer(EDGE_SETTLE_PS, unit="ps")
        self.now = start + EDGE_SETTLE_PS
        out = self.outputs()
        codes = {name: out[name] for name in CODE_NAMES}

        # The divider ignores n while it is held in reset, and n may still hold
        # its power-up value there, because the fb_clk flops see no edge.
        if not out["div_rst_n"] and not 8 <= out["n"] <= 16:
            codes["n"] = self.loop.n
        cycle = self.loop.step(codes, vtile=self.vtile, ref_present=self.reference_on,
                               period_s=length * 1e-12 if stretch_ps else None)
        late = {name: bool(getattr(cycle, "late_" + name)) for name in LINES}
        request = stretch_request(late, {name: out["detect_" + name] for name in LINES})
        record = dict(out, time=start, freq=cycle.freq_hz, vctrl=cycle.vctrl, wide=cycle.wide,
                      late_a=late["a"], late_b=late["b"], request=request, count=cycle.count,
                      phase_error=cycle.phase_error_s, vtile=self.vtile, stretch=self.stretch,
                      reference=self.reference_on)
        self.history.append(record)

        self.schedule(start + WIDE_DELAY_PS, "wide", int(cycle.wide))

        ring_period_ps = 1e12 / cycle.freq_hz
        # An fb edge within the settling picosecond of the reference edge comes at its end.
        for edge in cycle.fb_edges:
            rise = max(start + round(edge * 1e12), self.now)
            self.schedule(rise, "fb_clk", 1)
            self.schedule(rise + round(out["n"] * ring_period_ps / 2), "fb_clk", 0)
            self.fb_rises.append(rise)

        # SENSE AMPLIFIERS
        # clear holds seen low at once, and a late launch sets it within the cycle.
        for name in LINES:
            seen = int(seen_next(self.seen[name], out["clear_" + name], late[name]))
            if out["clear_" + name] or seen != self.seen[name]:
                self.schedule(self.now if out["clear_" + name] else start + SENSE_TIME_PS, "seen_" + name, seen)
            self.seen[name] = seen
        self.picker(start + SENSE_TIME_PS, request and out["stretch_en"], ring_period_ps)

        # REGISTER BUS
        self.schedule(start + BUS_OFFSET_PS, "bus", None)

        end = start + length
        while self.events and self.events[0][0] < end:
            event = heapq.heappop(self.events)
            if event[0] > self.now:
                await Timer(event[0] - self.now, unit="ps")
                self.now = event[0]
            self.apply(event)
        if end > self.now:
            await Timer(end - self.now, unit="ps")
        self.now = end
        return record

    def apply(self, event):
        _, _, name, value = event
        if name == "bus":
            self.bus_step()
        else:
            self.set(name, value)

    def picker(self, time, request, ring_period_ps):
        """Stretch flag of the picker, released only back at phase 0."""
        if request and self.stretch_start is None:
            self.stretch_start = time + round(PICKER_LATENCY_CYCLES * ring_period_ps)
            self.stretch_release = None
            self.schedule(self.stretch_start, "stretch", 1)
            self.late_times.append(time)
        elif not request and self.stretch_start is not None and self.stretch_release is None:
            rotation = PHASES * ring_period_ps
            elapsed = max(time - self.stretch_start, 0)
            self.stretch_release = self.stretch_start + round(math.ceil(elapsed / rotation + 1e-9) * rotation)
            self.schedule(self.stretch_release, "stretch", 0)
        self.stretch = int(self.dut.stretch.value)

    def bus_step(self):
        if self.bus_active is not None and self.bus_active[0] == "read":
            self.reads.append((self.bus_active[1], int(self.dut.cfg_rdata.value)))
        self.dut.cfg_we.value = 0
        self.dut.cfg_re.value = 0
        self.bus_active = None
        if self.bus:
            kind, address, data = self.bus.popleft()
            self.dut.cfg_addr.value = address
            if kind == "write":
                self.dut.cfg_wdata.value = data
                self.dut.cfg_we.value = 1
            else:
                self.dut.cfg_re.value = 1
            self.bus_active = (kind, address)

    # MONITORS

    async def watch_codes(self):
        """Every change of n, band or icp, and whether an fb_clk rising edge made it."""
        dut = self.dut
        while True:
            await First(dut.n.value_change, dut.band.value_change, dut.icp.value_change)
            await ReadOnly()
            time = int(get_sim_time(unit="ps"))
            nearest = min(self.fb_rises, key=lambda rise: abs(rise - time), default=None)
            self.code_changes.append((time, int(dut.n.value), int(dut.band.value), int(dut.icp.value),
                                      None if nearest is None else time - nearest))

    async def watch_flags(self):
        dut = self.dut
        names = ("lock", "lol", "clk_en", "hold", "stretch_en")
        while True:
            await First(*(getattr(dut, name).value_change for name in names))
            await ReadOnly()
            time = int(get_sim_time(unit="ps"))
            self.flag_changes.append((time, {name: int(getattr(dut, name).value) for name in names}))

    # OPERATIONS

    async def run(self, cycles, until=None, stretch_ps=0):
        """Run up to cycles periods, the first lengthened by stretch_ps, or until the predicate holds."""
        for count in range(cycles):
            record = await self.period(stretch_ps if count == 0 else 0)
            if record["time"] // T_REF_PS % PROGRESS_CYCLES == 0:
                self.dut._log.info("n %d band %d preset %d lock %d clk_en %d ring %.2f MHz", record["n"],
                                   record["band"], record["preset"], record["lock"], record["clk_en"],
                                   record["freq"] / 1e6)
            if self.stretch_release is not None and self.now >= self.stretch_release:
                self.stretch_start = self.stretch_release = None
            if until is not None and until(record):
                return count + 1
        return None

    async def write(self, address, data):
        self.bus.append(("write", address, data))
        await self.run(2)

    async def writes(self, operations, stretch_ps=0):
        for address, data in operations:
            self.bus.append(("write", address, data))
        await self.run(len(operations) + 1, stretch_ps=stretch_ps)

    async def read(self, address):
        self.bus.append(("read", address, None))
        await self.run(3)
        found = [value for read_address, value in self.reads if read_address == address]
        self.reads.clear()
        return found[-1]

    async def write_ratio(self, ratio):
        """Write RATIO and return once lock has fallen, or None if it stayed high."""
        await self.write(RATIO, ratio)
        if not self.outputs()["lock"]:
            return True
        return await self.run(6, until=lambda record: not record["lock"])

    async def reset(self):
        self.dut.rst_n.value = 0
        self.reference_on = True
        await Timer(1, unit="ps")
        self.now += 1
        self.new_loop()
        await self.run(4)
        self.dut.rst_n.value = 1
        self.started = True

    async def wait_lock(self, cycles):
        return await self.run(cycles, until=lambda record: record["lock"])

    async def settle(self, cycles=100):
        """Periods until the ring is within 0.1% of its target, or None."""
        def settled(record):
            target = record["n"] * self.params.fref
            return abs(record["freq"] / target - 1) < SETTLED_FREQUENCY
        return await self.run(cycles, until=settled)

    # CHECKS

    def expect(self, condition, message):
        if not condition:
            self.problems.append(message)
            self.dut._log.error(message)
        return condition

    def mark(self):
        self.trace_parts.append(self.history)
        self.history = []
        self.code_changes_start = len(self.code_changes)
        self.flag_start = len(self.flag_changes)

    def check_lock_rises(self):
        """Lock rises only after 32 reference cycles in a row with no wide pulse."""
        records = [record for part in self.trace_parts for record in part] + self.history
        for k in range(FIRST_LOCK_CYCLES + 1, len(records)):
            if records[k]["lock"] and not records[k - 1]["lock"]:
                quiet = records[k - FIRST_LOCK_CYCLES:k]
                wide = [j for j, record in enumerate(quiet) if record["wide"]]
                self.expect(not wide, "lock rose at %.3f us with a wide cycle %d cycles before"
                            % (records[k]["time"] / 1e6, FIRST_LOCK_CYCLES - wide[-1] if wide else 0))

    def trace(self, name):
        """Periods and flag changes of the case, for reading after the run."""
        folder = os.environ.get("WALE_LOGIC_TRACE")
        if not folder:
            return
        names = ["time", "n", "band", "icp", "hold", "preset", "vpreset", "len_a", "fine_a", "len_b", "fine_b", "thr",
                 "thr_on_a", "thr_on_b", "clear_a", "clear_b", "detect_a", "detect_b", "stretch_en", "clk_en", "lock",
                 "lol", "freq", "vctrl", "wide", "late_a", "late_b", "request", "vtile", "stretch"]
        with open(pathlib.Path(folder) / ("trace_%s.txt" % name), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for record in [record for part in self.trace_parts for record in part] + self.history:
                handle.write(" ".join("%.10g" % float(record[key]) for key in names) + "\n")
            for time, flags in self.flag_changes[self.flag_case_start:]:
                handle.write("# %d %s\n" % (time, " ".join("%s=%d" % item for item in flags.items())))
            for change in self.code_changes[self.code_case_start:]:
                handle.write("# code %d n=%d band=%d icp=%d from_fb_edge=%s\n" % change)

    def finish(self):
        self.check_lock_rises()
        problems, self.problems = self.problems, []
        assert not problems, "; ".join(problems)

    def check_code_changes(self, allowed=None, calibrating=False):
        """n, band and icp change only on an fb_clk edge, and travel together after calibration."""
        for time, n, band, icp, offset in self.code_changes[self.code_changes_start:]:
            self.expect(offset == 0, "n, band or icp changed at %.3f ns, %s from an fb_clk rising edge"
                        % (time / 1000, "no edge" if offset is None else "%+d ps" % offset))
            self.expect(8 <= n <= 16, "n took the value %d at %.3f ns" % (n, time / 1000))
            if allowed is not None:
                self.expect(n in allowed, "n took %d at %.3f ns, not a value written (%s)"
                            % (n, time / 1000, sorted(allowed)))
            if not calibrating:
                pair = self.pairs.setdefault(n, (band, icp))
                self.expect(pair == (band, icp), "n = %d arrived with band %d and icp %d, stored %d and %d"
                            % (n, band, icp, pair[0], pair[1]))

    def flag_history(self):
        return self.flag_changes[self.flag_start:]

    def rises(self, name):
        changes = self.flag_history()
        times = []
        previous = None
        for time, flags in changes:
            if flags[name] and previous is not None and not previous:
                times.append(time)
            previous = flags[name]
        return times

    def frequency_error(self, record):
        return record["freq"] / (record["n"] * self.params.fref) - 1


BENCH = {}


def case(function):
    """A cocotb test on the shared bench, traced even when it stops early."""
    @functools.wraps(function)
    async def run_case(dut):
        item = await bench(dut)
        try:
            await function(item)
        finally:
            item.trace(function.__name__)
        item.finish()
    return cocotb.test()(run_case)


async def bench(dut):
    """The one bench of this simulation, its state carried from case to case."""
    if "bench" not in BENCH:
        params = Params.from_json(os.environ["WALE_LOGIC_PARAMS"])
        aligned = align_ring(params)
        vtile = float(os.environ.get("SIGNOFF_VTILE", params.vtile_nominal))
        item = Bench(dut, corner_params(aligned, CORNER_KVCO["tt"]), vtile)
        item.measured = params
        item.base_params = aligned
        item.tt_params = item.params
        await item.start()
        BENCH["bench"] = item
    item = BENCH["bench"]

    # cocotb moves time on between tests, so the period grid starts again from the present time.
    item.now = int(get_sim_time(unit="ps"))
    item.mark()
    item.trace_parts = []
    item.flag_case_start = len(item.flag_changes)
    item.code_case_start = len(item.code_changes)
    item.problems = []

    # cocotb ends every task of a test with it, so the monitors start again for each case.
    cocotb.start_soon(item.watch_codes())
    cocotb.start_soon(item.watch_flags())
    return item


def align_ring(params):
    """Put the first band trial of one ratio 0.5% off its target, so fb beats slowly against ref."""
    middle = Ring(params).frequency(ALIGNED_BAND, mid_tap(params))
    ratio = min(range(8, 17), key=lambda n: abs(middle / (n * params.fref) - 1))
    scale = (1 + ALIGNED_OFFSET) * ratio * params.fref / middle
    scenario = scaled_params(params, scale, "band %d at the mid tap 0.5%% above %d MHz"
                             % (ALIGNED_BAND, ratio * params.fref / 1e6))
    scenario.aligned_ratio = ratio
    return scenario


async def calibrate(item, ratio, limit=CALIBRATION_CYCLES):
    """Run until the clock gate opens after calibration, and return the periods taken."""
    await item.run(10, until=lambda record: not record["clk_en"])
    return await item.run(limit, until=lambda record: record["clk_en"] and record["lock"]
                          and record["n"] == ratio)


def band_trials(history):
    """Runs of periods with the preset closed, one for each band trial of the search."""
    trials = []
    current = None
    for record in history:
        key = (record["n"], record["band"]) if record["preset"] else None
        if key != (current[0] if current else None):
            if current is not None:
                trials.append(current)
            current = (key, []) if key is not None else None
        if current is not None:
            current[1].append(record)
    if current is not None:
        trials.append(current)
    return trials


def chosen_bands(history):
    """Band of each ratio in the last periods of calibration at that ratio with the preset open."""
    chosen = {}
    for record in history:
        if not record["preset"]:
            chosen[record["n"]] = record["band"]
    return chosen


# CASES

@case
async def reset_and_calibration(item):
    """Reset, calibration, lock at N = 16 and then at N = 8.

    Expected: lock and clk_en stay low from reset until calibration is
    complete, the search visits all nine ratios, lock then rises once with
    cal_done set, n = 16, the ring within 0.1% of 800 MHz and lol low, and
    clk_en rises with or after it. The DROOP write falls within the reset's
    calibration, which keeps the threshold of reset (none), so both lines
    then relock at thr 2 and stretch_en rises within 1000 reference cycles
    of the STATUS read. A write of 8 drops lock, which returns within 8 us with the
    ring within 0.1% of 400 MHz and lol still low.
    """
    await item.reset()
    item.expect(item.outputs()["lock"] == 0 and item.outputs()["clk_en"] == 0, "lock or clk_en high in reset")
    await item.run(10)
    await item.write(DROOP, STRETCH_ENABLE | THRESHOLD_CODE)
    droop = await item.read(DROOP)
    item.expect(droop == STRETCH_ENABLE | THRESHOLD_CODE, "DROOP reads %#04x after the write" % droop)

    taken = await calibrate(item, 16)
    item.expect(taken is not None, "no lock with the clock gate open within %d reference cycles" % CALIBRATION_CYCLES)
    item.calibration_cycles = len(item.history)
    item.dut._log.info("calibration and first lock took %d reference cycles (%.0f us)", item.calibration_cycles,
                       item.calibration_cycles * T_REF_PS / 1e6)
    item.trials = band_trials(item.history)
    item.chosen = chosen_bands(item.history)
    visited = {record["n"] for record in item.history}
    item.expect(visited >= set(range(8, 17)), "calibration visited ratios %s" % sorted(visited))
    item.expect(len(item.rises("lock")) <= 1, "lock rose %d times during calibration" % len(item.rises("lock")))
    opened = [time for time in item.rises("clk_en")]
    locked = item.rises("lock")
    item.expect(len(opened) <= 1, "clk_en rose %d times during calibration" % len(opened))
    if opened and locked:
        item.expect(opened[0] >= locked[0], "clk_en rose at %.1f ns, before lock at %.1f ns"
                    % (opened[0] / 1000, locked[0] / 1000))
    status = await item.read(STATUS)
    item.expect(status & CAL_DONE_BIT, "cal_done low with lock high (STATUS %#04x)" % status)
    item.expect(not status & CAL_FAIL_BIT, "cal_fail set (STATUS %#04x)" % status)
    item.expect(not status & LOL_BIT, "lol set after calibration (STATUS %#04x)" % status)
    relocked = await item.run(LINE_RELOCK_CYCLES, until=lambda record: record["stretch_en"])
    item.expect(relocked is not None, "stretch_en still low %d reference cycles after lock" % LINE_RELOCK_CYCLES)
    item.dut._log.info("lines relocked at thr %d and stretch_en high %s reference cycles after the reads",
                       THRESHOLD_CODE, relocked)
    settled = await item.settle()
    item.expect(settled is not None, "ring not within 0.1%% of 800 MHz (%.4f%%)"
                % (100 * item.frequency_error(item.history[-1])))
    item.check_code_changes(calibrating=True)
    item.bands = {16: await item.read(BAND)}
    await record_gain(item, "tt", ratios=(16,))

    item.mark()
    item.expect(await item.write_ratio(8), "lock held through the write of 8")
    taken = await item.wait_lock(RELOCK_CYCLES)
    item.expect(taken is not None, "no lock at N = 8 within 8 us")
    settled = await item.settle()
    item.expect(settled is not None, "ring not within 0.1%% of 400 MHz")
    item.expect(item.outputs()["lol"] == 0, "lol set by the 16 to 8 write")
    item.check_code_changes(allowed={16, 8})
    item.bands[8] = await item.read(BAND)
    await record_gain(item, "tt", ratios=(8,))


@case
async def invalid_ratio(item):
    """Writes of 7, 17 and 0 to RATIO.

    Expected: each is refused, RATIO reads its old value, n keeps its value
    and lock its state where calibration is complete, STATUS shows err once
    and a second read of STATUS shows it cleared.
    """
    if not item.started:
        await item.reset()
        await item.run(10)
    old = await item.read(RATIO) & 0x1F
    item.mark()
    before = item.outputs()
    for value in (7, 17, 0):
        await item.write(RATIO, value)
    await item.run(20)
    if before["clk_en"]:
        item.expect(all(record["n"] == before["n"] for record in item.history), "n left %d after an invalid write"
                    % before["n"])
        item.expect(all(record["lock"] == before["lock"] for record in item.history),
                    "lock changed on an invalid write")
    item.expect(await item.read(RATIO) & 0x1F == old, "RATIO no longer reads %d" % old)
    first = await item.read(STATUS)
    second = await item.read(STATUS)
    item.expect(first & ERR_BIT, "err not set (STATUS %#04x)" % first)
    item.expect(not second & ERR_BIT, "err not cleared by the read (STATUS %#04x)" % second)


@case
async def beat_during_search(item):
    """Band search with fb within 1% of ref, and a write of 15 then 16 in lock.

    Expected: in the calibration of the first case, at least one band trial
    ran with fb within 1% of ref, and every ratio's stored band is one of the
    two bands either side of its target at mid control. A write of 15 in lock
    at N = 8 and then of 16 once locked moves n 8 to 15 to 16, each change on
    an fb_clk rising edge with no other value between, and lock returns each
    time.
    """
    params = item.params
    ring = item.loop.ring
    beat = []
    trials = getattr(item, "trials", [])
    for (n, band), records in trials:
        if len(records) >= 64:
            error = abs(records[-1]["freq"] / (n * params.fref) - 1)
            if error < 0.01:
                beat.append((n, band, error))
    item.expect(beat, "no band trial ran with fb within 1%% of ref (aligned ratio %d)" % params.aligned_ratio)
    for n, band in sorted(getattr(item, "chosen", {}).items()):
        allowed = bracketing_bands(params, ring, n * params.fref)
        item.expect(band in allowed, "N = %d took band %d, bands either side of the target are %s"
                    % (n, band, sorted(allowed)))

    await item.write_ratio(15)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 15 within 8 us")
    await item.run(40)
    await item.write_ratio(16)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 16 within 8 us")
    await item.settle()
    item.check_code_changes(allowed={8, 15, 16})
    values = [n for _, n, _, _, _ in item.code_changes[item.code_changes_start:]]
    item.expect([value for k, value in enumerate(values) if k == 0 or value != values[k - 1]] == [15, 16],
                "n moved through %s" % values)


async def droop_probe(item, droop, cycles=20):
    """Hold a droop on vtile for some periods and return whether stretch asserted."""
    item.vtile = item.vtile_nominal * (1 - droop)
    start = len(item.history)
    await item.run(cycles)
    item.vtile = item.vtile_nominal
    stretched = any(record["stretch"] for record in item.history[start:])
    await item.run(40)
    return stretched


def longest_without_decision(history):
    """Most reference cycles from the first record to a change of either line's codes, or between two changes."""
    changes = [0] + [k for k in range(1, len(history))
                     if any(history[k][key] != history[k - 1][key] for key in ("len_a", "fine_a", "len_b", "fine_b"))]
    return int(max(np.diff(changes))) if len(changes) > 1 else len(history)


def stretch_rises(item, since):
    return [time for time, value in item.stretch_times if value and time >= since]


@case
async def ratio_writes_and_droop(item):
    """Writes of 12 to 16 and 16 to 11, droops at the threshold, and a droop just after an 8 to 16 write.

    Expected: after the 12 to 16 write stretch stays low through re-acquisition
    (the ring runs slower than the new period). After the 16 to 11 write it may
    stretch while the ring is still fast, and is low once lock returns. In lock
    after each write, a droop of 1.5% held for 20 reference cycles gives no
    stretch and one of 3.5% does. After an 8 to 16 write, a 5% droop from
    100 ns later is stretched before lock returns, at most two reference
    cycles after a detecting line first reads late.
    """
    await item.write_ratio(12)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 12 within 8 us")
    await item.run(100)

    for target, quiet in ((16, True), (11, False)):
        since = item.now
        await item.write_ratio(target)
        taken = await item.wait_lock(RELOCK_CYCLES)
        item.expect(taken is not None, "no lock at N = %d within 8 us" % target)
        if quiet:
            item.expect(not stretch_rises(item, since), "stretch asserted in re-acquisition to N = %d with no droop"
                        % target)
        await item.run(20)
        item.expect(not item.outputs()["lol"], "lol set by the write of %d" % target)
        tail = item.now
        await item.run(20)
        item.expect(not stretch_rises(item, tail) and not item.stretch_start, "stretch high in lock at N = %d" % target)
        item.expect(not await droop_probe(item, THRESHOLD_WINDOW[0]), "a 1.5%% droop stretched at N = %d" % target)
        item.expect(await droop_probe(item, THRESHOLD_WINDOW[1]), "a 3.5%% droop did not stretch at N = %d" % target)

    await item.write_ratio(8)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 8 within 8 us")
    await item.run(100)
    item.late_times.clear()
    since = item.now
    item.bus.append(("write", RATIO, 16))
    await item.run(6)
    item.vtile = item.vtile_nominal * (1 - SUPPLY_STEP)
    taken = await item.wait_lock(RELOCK_CYCLES)
    locked_at = item.now
    await item.run(20)
    item.vtile = item.vtile_nominal
    await item.run(60)
    item.expect(taken is not None, "no lock at N = 16 within 8 us of the write")
    stretched = stretch_rises(item, since)
    late = [time for time in item.late_times if time >= since]
    item.expect(stretched and stretched[0] < locked_at, "no stretch before lock returned after the 8 to 16 write")
    first_late = next((record["time"] for record in item.history if record["time"] >= since and record["request"]),
                      None)
    if first_late is not None and stretched:
        item.expect(stretched[0] - first_late <= (MASKED_CYCLES + 1) * T_REF_PS,
                    "stretch came %.1f ns after a detecting line read late" % ((stretched[0] - first_late) / 1000))
    item.expect(late or first_late is not None, "no detecting line read late in the droop")


def stretch_to_phase(item, target):
    """Lengthening of the next reference period that puts its closing edge at the target fb_clk phase.

    The model is stepped on copies with the present codes, three times, each
    trial correcting the last by its phase error.
    """
    out = item.outputs()
    codes = {name: out[name] for name in CODE_NAMES}
    stretch = 0
    for _ in range(3):
        probe = copy.deepcopy(item.loop)
        length = T_REF_PS + stretch
        first = probe.step(codes, vtile=item.vtile, period_s=length * 1e-12)
        second = probe.step(codes, vtile=item.vtile)
        rises = [item.now + round(edge * 1e12) for edge in first.fb_edges]
        rises += [item.now + length + round(edge * 1e12) for edge in second.fb_edges]
        edge = item.now + length
        before = [time for time in list(item.fb_rises) + rises if time <= edge]
        after = [time for time in rises if time > edge]
        if not before or not after:
            break
        fb_period = after[0] - before[-1]
        phase = (edge - before[-1]) / fb_period
        stretch = round(stretch + ((target - phase + 0.5) % 1 - 0.5) * fb_period)
        if stretch < 0:
            stretch += fb_period
    return stretch


def circular_gaps(phases):
    ordered = sorted(phases)
    return [b - a for a, b in zip(ordered, ordered[1:] + [ordered[0] + 1])]


@case
async def consecutive_writes(item):
    """Writes in consecutive reference cycles and a second write before lock, at eight fb_clk phases.

    Expected: after a write of 16 from lock at N = 11, once n has reached the
    divider, one reference period is lengthened so that the next reference
    edge falls at k/8 of the fb_clk period (k = 0 to 7), and writes of 8 and 9
    on that edge and the next leave n at 9. A write of 12 followed ten cycles
    later by 14, before lock, leaves n at 14. n takes no value other than
    those written, changes only on an fb_clk rising edge, carries the band and
    icp stored for it, and lock returns within 8 us each time. The first
    writes of the pairs cover at least five distinct fb_clk phases, with no
    gap wider than a quarter of the fb_clk period between them.
    """
    phases = []
    for step in range(PAIR_PHASES):
        await item.write_ratio(11)
        item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 11 ahead of phase %d/8" % step)
        await item.write_ratio(16)
        item.expect(await item.run(RELOCK_CYCLES, until=lambda record: record["n"] == 16) is not None,
                    "n never reached 16 ahead of phase %d/8" % step)
        await item.run(2)

        # The band travels with n, so the ring is near its new rate at once and
        # fb_clk keeps close to the reference phase. One reference period is
        # lengthened to place the pair at the wanted fb_clk phase instead.
        stretch = stretch_to_phase(item, step / PAIR_PHASES)
        write_time = item.now + T_REF_PS + stretch
        await item.writes([(RATIO, 8), (RATIO, 9)], stretch_ps=stretch)
        await item.run(4)
        before = [time for time in item.fb_rises if time <= write_time]
        after = [time for time in item.fb_rises if time > write_time]
        if before and after:
            phases.append((write_time - before[-1]) / (after[0] - before[-1]))
        taken = await item.wait_lock(RELOCK_CYCLES)
        item.expect(taken is not None, "no lock after writes 8, 9 at phase %d/8" % step)
        item.expect(item.outputs()["n"] == 9, "n = %d after writes 8, 9 at phase %d/8" % (item.outputs()["n"], step))

        await item.write_ratio(12)
        await item.run(10)
        item.expect(not item.outputs()["lock"], "lock within ten cycles of a write")
        await item.write_ratio(14)
        taken = await item.wait_lock(RELOCK_CYCLES)
        item.expect(taken is not None, "no lock after writes 12, 14 at phase %d/8" % step)
        item.expect(item.outputs()["n"] == 14, "n = %d after writes 12, 14" % item.outputs()["n"])
    item.check_code_changes(allowed={16, 14, 12, 11, 9, 8})
    item.fb_phases = sorted(phases)
    item.dut._log.info("fb_clk phases at the first write: %s", ", ".join("%.2f" % x for x in item.fb_phases))
    gaps = circular_gaps(phases) if phases else [1.0]
    distinct = len([gap for gap in gaps if gap >= DISTINCT_PHASE]) if len(phases) > 1 else len(phases)
    item.expect(distinct >= MIN_PHASES and max(gaps) <= MAX_PHASE_GAP,
                "writes covered fb_clk phases %s only" % ["%.2f" % x for x in item.fb_phases])


async def trip_point(item):
    """Droop of vtile from its present value at which either line first reads late with its threshold out.

    Codes are frozen, and a line in its window is taken as detecting.
    """
    out = item.outputs()
    codes = {name: out[name] for name in CODE_NAMES}
    codes.update(thr_on_a=0, thr_on_b=0)

    def late(droop):
        probe = copy.deepcopy(item.loop)
        cycle = probe.step(codes, vtile=item.vtile * (1 - droop))
        return bool(cycle.late_a or cycle.late_b)

    if late(0.0):
        return 0.0
    low, high = 0.0, 0.15
    if not late(high):
        return math.inf
    for _ in range(16):
        middle = (low + high) / 2
        low, high = (low, middle) if late(middle) else (middle, high)
    return high


@case
async def stale_codes(item):
    """vtile up 5% and thr changed after calibration, then ratio writes.

    Expected: with vtile 5% above its calibration value and thr set to 4, once
    the DLL has tracked for 40 us, a write of 10 locks and in its first locked
    cycle the detect line trips at a droop of 4 to 6%. With thr back at 2 and
    another 40 us, a write of 16 locks and in its first locked cycle it trips
    at 1.5 to 3.5%.
    """
    raised = item.vtile_nominal * (1 + SUPPLY_STEP)
    for step in range(1, 11):
        item.vtile = item.vtile_nominal * (1 + SUPPLY_STEP * step / 10)
        await item.run(5)
    item.vtile_nominal, calibrated = raised, item.vtile_nominal
    trips = []
    for thr, ratio, window in ((4, 10, (0.04, 0.06)), (THRESHOLD_CODE, 16, THRESHOLD_WINDOW)):
        await item.write(DROOP, STRETCH_ENABLE | thr)
        await item.run(2000)
        live = await trip_point(item)
        item.dut._log.info("trip at %.2f%% with thr = %d on the live codes before the write", 100 * live, thr)
        await item.write_ratio(ratio)
        taken = await item.wait_lock(RELOCK_CYCLES)
        item.expect(taken is not None, "no lock at N = %d within 8 us" % ratio)
        trip = await trip_point(item)
        trips.append(trip)
        item.expect(window[0] <= trip <= window[1], "trip at %.2f%% with thr = %d at N = %d, window %.1f to %.1f%%"
                    % (100 * trip, thr, ratio, 100 * window[0], 100 * window[1]))
        await item.run(50)
    item.trips = trips
    item.dut._log.info("trip points %s", ", ".join("%.2f%%" % (100 * x) for x in trips))
    for step in range(9, -1, -1):
        item.vtile = calibrated * (1 + SUPPLY_STEP * step / 10)
        await item.run(5)
    item.vtile_nominal = calibrated
    await item.run(2000)


@case
async def supply_step(item):
    """A 5% step down of vtile held for 100 us, then back up for 60 us.

    Expected: stretch asserts after the step (past the 2.5% setting), is
    released within 40 us while the step is held, and stays low to the end of
    the 100 us. Windows are postponed at most eight times in a row, so from
    the step, and between decisions, no more than the turn under way, eight
    postponed turns and the ninth window up to its code change pass without a
    decision that moves a line's codes (16 + 128 + 6 reference cycles).
    Neither line's fine code sits at 0 or 255, and whenever one comes within
    8 codes of either end its length code changes. After the step back up no
    stretch asserts.
    """
    since = item.now
    item.vtile = item.vtile_nominal * (1 - SUPPLY_STEP)
    await item.run(SUPPLY_STEP_CYCLES)
    stretched = stretch_rises(item, since)
    item.expect(stretched, "no stretch after a 5% step")
    last_stretch = max((record["time"] for record in item.history if record["stretch"]), default=since)
    item.expect(last_stretch - since <= STRETCH_RELEASE_CYCLES * T_REF_PS,
                "stretch last high %.1f us after the step" % ((last_stretch - since) / 1e6))
    gap = longest_without_decision(item.history)
    item.postponed_gap = gap
    item.dut._log.info("%d reference cycles at most without a decision in the held step", gap)
    item.expect(gap <= (POSTPONE_LIMIT + 1) * READ_INTERVAL + WINDOW_CHANGE_CYCLES,
                "%d reference cycles without a decision in the held step, more than eight postponed turns allow" % gap)
    since = item.now
    item.vtile = item.vtile_nominal
    await item.run(3000)
    item.expect(not stretch_rises(item, since), "stretch after the step back up")
    for name in LINES:
        fine = [record["fine_" + name] for record in item.history]
        lengths = [record["len_" + name] for record in item.history]
        item.expect(min(fine) > 0 and max(fine) < 255, "line %s fine code reached an end (%d to %d)"
                    % (name, min(fine), max(fine)))
        near_end = [k for k, code in enumerate(fine) if code < 8 or code > 247]
        for k in near_end:
            later = lengths[k:k + 4 * READ_INTERVAL]
            item.expect(len(set(later)) > 1 or lengths[k] != lengths[max(k - 4 * READ_INTERVAL, 0)],
                        "line %s fine code %d near an end with no length hop" % (name, fine[k]))
            break
        item.dut._log.info("line %s fine %d to %d, lengths %s", name, min(fine), max(fine), sorted(set(lengths)))


@case
async def reference_stop(item):
    """The reference stops for 4 us in lock at N = 16, then returns.

    Expected: with no ref_clk edge, within six fb_clk cycles of the last
    reference edge, hold rises, lock falls and lol rises. hold stays high
    while the reference is stopped. From then on the ring stays within 0.1%
    of its frequency at hold, which is within the drop that six fb_clk cycles
    of down current can make. When the reference returns, hold falls, lock
    comes back within 8 us, STATUS still shows lol, and a second read shows
    it cleared.
    """
    if item.outputs()["n"] != 16:
        await item.write_ratio(16)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 16 before the stop")
    await item.settle()
    await item.run(40)
    before = item.history[-1]["freq"]
    last_edge = item.now - T_REF_PS
    item.reference_on = False
    start = len(item.history)
    await item.run(200)
    stopped = item.history[start:]
    fb_period = 16 / before * 1e12
    stopped_flags = [(time, flags) for time, flags in item.flag_history() if time > last_edge]
    for name, level in (("hold", 1), ("lock", 0), ("lol", 1)):
        changed = next((time for time, flags in stopped_flags if flags[name] == level), None)
        missed = len([time for time in item.fb_rises if last_edge < time <= (changed or item.now)])
        item.expect(changed is not None and missed <= WATCHDOG_CYCLES,
                    "%s %s %s after the last reference edge, %d fb_clk cycles"
                    % (name, ("fell", "rose")[level], "never" if changed is None
                       else "%.1f ns" % ((changed - last_edge) / 1000), missed))
    held = next((time for time, flags in stopped_flags if flags["hold"]), None)
    missed = len([time for time in item.fb_rises if last_edge < time <= (held or item.now)])
    item.watchdog = (held, missed)
    released = [time for time, flags in stopped_flags if held is not None and time > held and not flags["hold"]]
    item.expect(not released, "hold fell at %.1f ns with the reference stopped" % ((released or [0])[0] / 1000))
    if held is not None:
        item.expect(not item.outputs()["lock"] and item.outputs()["lol"], "lock high or lol low with the reference stopped")
        after = [record for record in stopped if record["time"] > held + HOLD_SETTLE_PS]
        bound = (max(pump_current(item.params, code) for code in range(len(item.params.icp_up)))
                 * WATCHDOG_CYCLES * fb_period * 1e-12 / (item.params.c1 + item.params.c2)
                 * relative_kvco(item.params, item.loop.ring, item.outputs()["band"], before))
        if after:
            drop = 1 - after[0]["freq"] / before
            drift = max(abs(record["freq"] / after[0]["freq"] - 1) for record in after)
            item.expect(drop <= bound, "ring fell %.2f%% by hold, at most %.2f%% expected" % (100 * drop, 100 * bound))
            item.expect(drift <= SETTLED_FREQUENCY, "ring moved %.3f%% while held" % (100 * drift))
            item.held_drop = drop
    item.reference_on = True
    taken = await item.wait_lock(RELOCK_CYCLES)
    item.expect(taken is not None, "no lock within 8 us of the reference returning")
    item.expect(not item.outputs()["hold"], "hold still high after the reference returned")
    first = await item.read(STATUS)
    second = await item.read(STATUS)
    item.expect(first & LOL_BIT, "lol not set after the stop (STATUS %#04x)" % first)
    item.expect(not second & LOL_BIT, "lol not cleared by the read (STATUS %#04x)" % second)


def gate_pulses(item, records):
    """Shortest clk_tile high time, in % of the nominal period, over the periods with clk_en high."""
    shortest = math.inf
    for record in records:
        if record["clk_en"]:
            nominal = record["n"] * item.params.fref
            shortest = min(shortest, 50 * nominal / record["freq"])
    return shortest


async def swap_ring(item, params):
    item.params = params
    item.loop.params = params
    item.loop.ring = type(item.loop.ring)(params)


async def record_gain(item, corner, ratios=(16, 8)):
    """Record the loop gain over the design's at each ratio, from the code that calibration chose."""
    for ratio in ratios:
        if item.outputs()["n"] != ratio:
            await item.write_ratio(ratio)
            item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = %d" % ratio)
        code = (await item.read(PUMP)) & 0xF
        out = item.outputs()
        item.expect(code == out["icp"], "PUMP reads icp %d, the output is %d" % (code, out["icp"]))
        gain = pump_current(item.params, code) * relative_kvco(item.params, item.loop.ring, out["band"], ratio * item.params.fref)
        item.gains[(corner, ratio)] = gain / DESIGN_GAIN


@case
async def recal_while_running(item):
    """Recal in lock at N = 16, after the ring's Kvco has moved to the vco bench's ss figure.

    Expected: clk_en falls within three reference cycles of the write and
    stays low until calibration is complete and lock has returned at N = 16,
    then rises once. Lock stays low and lol is never set in between. With the
    picker's gate taken on the low half of ph0, no clk_tile pulse while
    clk_en is high is shorter than 45% of the 800 MHz period, and clk_en
    stays in each state for at least one ring period.
    """
    await swap_ring(item, corner_params(item.base_params, CORNER_KVCO["ss_1v71_125c"]))
    if item.outputs()["n"] != 16:
        await item.write_ratio(16)
        await item.wait_lock(RELOCK_CYCLES)
    await item.run(20)
    item.mark()
    since = item.now
    await item.write(CTRL, RECAL)
    taken = await calibrate(item, 16)
    item.expect(taken is not None, "no lock with the clock gate open within %d reference cycles" % CALIBRATION_CYCLES)
    await item.run(40)
    falls = [time for time, flags in item.flag_history() if not flags["clk_en"]]
    item.expect(falls and falls[0] - since <= 3 * T_REF_PS + BUS_OFFSET_PS, "clk_en not low within three cycles")
    opened = item.rises("clk_en")
    item.expect(len(opened) == 1, "clk_en rose %d times" % len(opened))
    locked = item.rises("lock")
    item.expect(len(locked) == 1 and opened and opened[0] >= locked[0], "clk_en opened before lock or lock rose %d times"
                % len(locked))
    item.expect(not any(flags["lol"] for _, flags in item.flag_history()), "lol set by the recal")
    edges = sorted(set(falls[:1] + opened))
    ring_period = 1e12 / (16 * item.params.fref)
    item.expect(all(b - a >= ring_period for a, b in zip(edges, edges[1:])), "clk_en held a state for under a ring period")
    shortest = gate_pulses(item, item.history)
    item.gate_pulse = shortest
    item.dut._log.info("shortest clk_tile pulse with clk_en high %.1f%% of the 800 MHz period", shortest)
    item.expect(shortest >= 100 * MIN_PULSE, "clk_tile pulse of %.1f%% with clk_en high" % shortest)
    status = await item.read(STATUS)
    item.expect(status & CAL_DONE_BIT and not status & CAL_FAIL_BIT, "STATUS %#04x after recal" % status)
    await record_gain(item, "ss_1v71_125c")


@case
async def gain_at_corners(item):
    """Loop gain with the ring's Kvco at the vco bench's tt, ss and ff figures.

    Expected: the pump code that calibration chose for N = 16 and for N = 8
    gives a loop gain (pump current times relative Kvco at the stored band)
    within 8% of the design's 42 uA times 0.6 per volt. The tt figure comes
    from the calibration of the first case (its ring turned to the tt Kvco
    there), ss from the recal of the previous case, and ff from a recal here.
    """
    await swap_ring(item, corner_params(item.base_params, CORNER_KVCO["ff_1v89_m40c"]))
    if item.outputs()["n"] != 16:
        await item.write_ratio(16)
        await item.wait_lock(RELOCK_CYCLES)
    await item.write(CTRL, RECAL)
    taken = await calibrate(item, 16)
    item.expect(taken is not None, "no lock after recal at the ff Kvco")
    await record_gain(item, "ff_1v89_m40c")
    for (corner, ratio), gain in sorted(item.gains.items()):
        item.expect(abs(gain - 1) <= GAIN_TOLERANCE, "gain %.3f of design at the %s Kvco, N = %d" % (gain, corner, ratio))
    item.dut._log.info("gain over design: %s", ", ".join("%s N = %d %.3f" % (c, r, g) for (c, r), g in sorted(item.gains.items())))
    await swap_ring(item, item.base_params)


@case
async def failed_calibration(item):
    """Recal with the ring scaled slow, so that no band reaches the top ratios.

    Expected: calibration ends with cal_fail set, lock stays low all through
    it and for 8 us at N = 16 afterwards, and the band held for N = 16 is
    either the one it had before the recal or that of the highest ratio that
    calibrated, never a band from the failed search.
    """
    if item.outputs()["n"] != 16:
        await item.write_ratio(16)
        await item.wait_lock(RELOCK_CYCLES)
    before = await item.read(BAND)
    loop = item.loop
    top = max(loop.ring.frequency(band, 1.4) for band in loop.ring.bands())
    scale = SLOW_RING_TOP * 16 * item.params.fref / top
    await swap_ring(item, scaled_params(item.params, scale, "band 0 at 1.4 V at 90% of 800 MHz"))
    item.mark()
    await item.write(CTRL, RECAL)
    status = 0
    for _ in range(CALIBRATION_CYCLES // 500):
        await item.run(500)
        status = await item.read(STATUS)
        if status & CAL_DONE_BIT:
            break
    item.expect(status & CAL_FAIL_BIT, "cal_fail not set (STATUS %#04x)" % status)
    await item.run(RELOCK_CYCLES)
    gated = [k for k, record in enumerate(item.history) if not record["clk_en"]]
    item.expect(gated, "clk_en never fell after the recal")
    item.expect(not any(record["lock"] for record in item.history[gated[0] if gated else 0:]),
                "lock asserted with a failed calibration")
    band = await item.read(BAND)
    chosen = {n: band for n, band in chosen_bands(item.history).items() if n != 16}
    last_good = chosen[max(chosen)] if chosen else None
    item.expect(band in (before, last_good), "N = 16 holds band %d, %d before the recal, %s at the highest ratio"
                " that calibrated" % (band, before, last_good))


def windows(history):
    """(index, line) of each window opened, where a line's thr_on rises."""
    opened = []
    for k in range(1, len(history)):
        for name in LINES:
            if history[k]["thr_on_" + name] and not history[k - 1]["thr_on_" + name]:
                opened.append((k, name))
    return opened


async def relocked_trip(item, thr, window, cycles=2000):
    """Write a threshold in lock, let both lines relock and return the trip with the problems seen on the way."""
    since = len(item.history)
    await item.write(DROOP, STRETCH_ENABLE | thr)
    await item.run(cycles)
    after = item.history[since + 2:]
    item.expect(all(record["thr"] == thr for record in after), "thr output left %d after the write" % thr)
    hops = {k + offset for k in range(1, len(after)) for offset in range(LOAD_MASK_CYCLES + 1)
            if any(after[k]["len_" + name] != after[k - 1]["len_" + name]
                   or after[k - 1]["thr_on_" + name] and not after[k]["thr_on_" + name] for name in LINES)}
    dark = [record["time"] for k, record in enumerate(after)
            if not record["detect_a"] and not record["detect_b"] and k not in hops]
    item.expect(not dark, "neither line detecting at %d reference cycles after the write of thr %d, first at %.3f us"
                % (len(dark), thr, dark[0] / 1e6 if dark else 0))
    item.expect(not any(record["stretch"] for record in after), "stretch with no droop after the write of thr %d" % thr)
    lines = [name for _, name in windows(after)]
    item.expect(set(lines) == set(LINES), "windows after the write of thr %d only on line %s" % (thr, lines[:1]))
    trip = await trip_point(item)
    item.expect(window[0] <= trip <= window[1], "trip at %.2f%% with thr = %d relocked in lock, window %.1f to %.1f%%"
                % (100 * trip, thr, 100 * window[0], 100 * window[1]))
    return trip


@case
async def failed_ratio_refused(item):
    """A RATIO write to a ratio whose calibration failed, after the slow-ring recal of the previous case.

    Expected: a write of 8, which calibrated, locks within 8 us. Writes of 16
    and then 15, which no band reaches, are each refused: RATIO still reads
    8, n stays 8 and lock and clk_en keep their state, STATUS shows err and a
    second read shows it cleared.
    """
    await item.write_ratio(8)
    item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 8 after the failed calibration")
    await item.run(20)
    await item.read(STATUS)
    for ratio in (16, 15):
        item.mark()
        before = item.outputs()
        await item.write(RATIO, ratio)
        await item.run(20)
        item.expect(all(record["n"] == 8 for record in item.history), "n left 8 on a write of %d" % ratio)
        item.expect(all(record["lock"] == before["lock"] and record["clk_en"] == before["clk_en"]
                        for record in item.history), "lock or clk_en changed on a write of %d" % ratio)
        value = await item.read(RATIO) & 0x1F
        item.expect(value == 8, "RATIO reads %d after a write of %d" % (value, ratio))
        first = await item.read(STATUS)
        second = await item.read(STATUS)
        item.expect(first & ERR_BIT, "err not set by a write of %d (STATUS %#04x)" % (ratio, first))
        item.expect(not second & ERR_BIT, "err not cleared by the read (STATUS %#04x)" % second)


@case
async def droop_write_in_calibration(item):
    """A DROOP write from thr 2 to thr 4 while a recal runs at N = 12, with the measured ring back.

    Expected: every line search of calibration at ratios 9 to 15, before
    and after the write, runs with thr 2, while DROOP reads back 0x0c from
    the write on (8 and 16 are left out, as the relock may search at them
    with thr 4 before the clock gate opens). Calibration ends with
    cal_done, lock at the programmed N = 8 and clk_en high, then thr turns 4
    and the lines relock in turn with detection on: after 2000 reference
    cycles the trip lies at 4 to 6%. Writes of 10 and then 14, ratios
    calibrated before and after the DROOP write, lock within 8 us with the
    trip at 4 to 6% in their first locked cycle. N = 16 and thr 2 are
    written back at the end.
    """
    await swap_ring(item, item.tt_params)
    await item.write(DROOP, STRETCH_ENABLE | THRESHOLD_CODE)
    programmed = item.outputs()["n"]
    item.mark()
    await item.write(CTRL, RECAL)
    reached = await item.run(CALIBRATION_CYCLES, until=lambda record: not record["clk_en"] and record["n"] == 12)
    item.expect(reached is not None, "calibration never reached N = 12")
    await item.write(DROOP, STRETCH_ENABLE | 4)
    droop = await item.read(DROOP)
    item.expect(droop == STRETCH_ENABLE | 4, "DROOP reads %#04x after the write" % droop)
    taken = await calibrate(item, programmed)
    item.expect(taken is not None, "no lock with the clock gate open within %d reference cycles" % CALIBRATION_CYCLES)
    searches = [record for record in item.history if not record["clk_en"] and 9 <= record["n"] <= 15
                and (record["thr_on_a"] or record["thr_on_b"])]
    item.expect({record["n"] for record in searches} == set(range(9, 16)),
                "line searches seen at ratios %s only" % sorted({record["n"] for record in searches}))
    thresholds = {record["thr"] for record in searches}
    item.expect(thresholds == {THRESHOLD_CODE}, "line searches of calibration ran with thr %s" % sorted(thresholds))
    status = await item.read(STATUS)
    item.expect(status & CAL_DONE_BIT and not status & CAL_FAIL_BIT, "STATUS %#04x after the recal" % status)

    await item.run(2000)
    item.expect(item.outputs()["thr"] == 4, "thr is %d after calibration" % item.outputs()["thr"])
    trip = await trip_point(item)
    item.expect(0.04 <= trip <= 0.06, "trip at %.2f%% at N = %d after the relock to thr 4" % (100 * trip, programmed))
    for ratio in (10, 14):
        await item.write_ratio(ratio)
        item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = %d within 8 us" % ratio)
        trip = await trip_point(item)
        item.expect(0.04 <= trip <= 0.06, "trip at %.2f%% with thr = 4 in the first locked cycle at N = %d"
                    % (100 * trip, ratio))
        await item.run(50)
    await item.write_ratio(16)
    await item.wait_lock(RELOCK_CYCLES)
    await item.write(DROOP, STRETCH_ENABLE | THRESHOLD_CODE)
    await item.run(2000)


@case
async def droop_in_window(item):
    """A 5% droop over cycles 1 to 3 of a read window of line A, in lock at N = 16.

    Expected: line A is masked (detect_a low) from its window's first cycle
    through the droop, while line B detects, and stretch asserts within the
    droop or the four cycles after it. B read late in the window, so A's
    codes are the same after the window as before it, and the next window
    opened is line A's again.
    """
    item.expect(await item.run(4 * READ_INTERVAL, until=lambda record: record["thr_on_a"] and record["clear_a"])
                is not None, "no window of line A within four turns")
    opened = item.history[-1]
    since = item.now
    item.vtile = item.vtile_nominal * (1 - SUPPLY_STEP)
    await item.run(3)
    item.vtile = item.vtile_nominal
    await item.run(4)
    window = item.history[-8:]
    item.expect(not any(record["detect_a"] for record in window[:4]), "line A detected in its own window")
    item.expect(all(record["detect_b"] for record in window[1:4]), "line B not detecting during the droop")
    stretched = stretch_rises(item, since)
    item.expect(stretched and stretched[0] < item.now, "no stretch within four cycles of the droop in the window")
    codes = (opened["len_a"], opened["fine_a"])
    item.expect((item.history[-1]["len_a"], item.history[-1]["fine_a"]) == codes,
                "line A codes moved from %s to %s although B read late" % (codes, (item.history[-1]["len_a"],
                                                                              item.history[-1]["fine_a"])))
    start = len(item.history)
    await item.run(3 * READ_INTERVAL)
    following = windows(item.history[start - 1:])
    item.expect(following and following[0][1] == "a", "the next window was %s, not line A's"
                % (following[0][1] if following else "none"))
    await item.run(40)


@case
async def threshold_write_in_lock(item):
    """Writes of thr 4 and back to 2 in lock at N = 16, with no droop.

    Expected: after each write thr takes the new code, both lines relock in
    turn, at least one line detects in every reference cycle but the two
    after a line's length changes or its search ends, no stretch asserts,
    and after 2000 reference cycles the trip lies at 4 to 6% for thr 4 and
    at 1.5 to 3.5% for thr 2.
    """
    if item.outputs()["n"] != 16:
        await item.write_ratio(16)
        item.expect(await item.wait_lock(RELOCK_CYCLES) is not None, "no lock at N = 16")
    await item.run(40)
    item.trips_in_lock = [await relocked_trip(item, 4, (0.04, 0.06)),
                          await relocked_trip(item, THRESHOLD_CODE, THRESHOLD_WINDOW)]
    item.dut._log.info("trips relocked in lock %s", ", ".join("%.2f%%" % (100 * x) for x in item.trips_in_lock))
