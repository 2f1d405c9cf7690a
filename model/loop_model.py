import bisect
import dataclasses
import json
import math
import pathlib

import numpy as np
from scipy import integrate, interpolate, optimize

SETTLE_TOLERANCE = 1e-3
SEGMENT_LIMIT_S = 0.5e-9          # longest stretch of pump current on one sample of vctrl
SEGMENT_SWING_V = 2e-3            # largest move of vctrl in one preset segment, as the ring is taken linear over it
LADDER_MID_CODE = 5
KVCO_SPAN_V = 0.1
KVCO_CYCLES = 1024
PRESET_WAIT_CYCLES = 320          # the logic's wait from a preset change to the start of a count
BAND_WAIT_CYCLES = 32             # its wait after a band change at the same tap, and before release
BAND_MARGIN = 16                  # largest count error of a band that the logic keeps
BAND_CYCLES = 128


class ModelError(ValueError):
    pass


class NotSettled(ModelError):
    pass


# PARAMETERS

@dataclasses.dataclass
class Params:
    fref: float
    vdd: float
    band_curves: dict             # band -> (vctrl in V, ring frequency in Hz)
    icp_vctrl: list               # vctrl points of the pump tables
    icp_up: list                  # [code][point] in A
    icp_dn: list                  # [code][point] in A
    r: float
    c1: float
    c2: float
    pfd_reset_s: float
    wide_window_s: float
    div_delay_s: float
    preset_taps: list             # ladder voltage for each vpreset code
    preset_r_tap: float           # ladder source resistance at the tap
    preset_r_switch: float        # each preset switch
    leak_a: float = 0.0           # out of vctrl
    event_vctrl: list = None      # vctrl points of event_charge_c
    event_charge_c: list = None   # net pump charge per PFD event at zero phase error, in C
    event_code: int = 4           # pump code at which event_charge_c was measured
    vtile_nominal: float = 1.8
    line: dict = None             # delay-line fit, see line_delay
    source: str = ""              # run that measured these

    def to_json(self, path=None):
        data = dataclasses.asdict(self)
        data["band_curves"] = {str(band): [list(map(float, v)), list(map(float, f))]
                               for band, (v, f) in self.band_curves.items()}
        text = json.dumps(data, indent=1)
        if path is not None:
            pathlib.Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, text_or_path):
        text = text_or_path
        if isinstance(text_or_path, pathlib.Path) or (isinstance(text_or_path, str)
                                                      and not text_or_path.lstrip().startswith("{")):
            try:
                text = pathlib.Path(text_or_path).read_text()
            except OSError as error:
                raise ModelError("parameter file %s can't be read (%s)" % (text_or_path, error)) from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError("parameter file is not JSON (%s)" % error) from None
        if not isinstance(data, dict):
            raise ModelError("parameter file holds no object")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ModelError("unknown parameters: %s" % ", ".join(unknown))
        try:
            data["band_curves"] = {int(band): (list(pair[0]), list(pair[1]))
                                   for band, pair in data["band_curves"].items()}
            params = cls(**data)
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
            raise ModelError("garbled parameter file (%s: %s)" % (type(error).__name__, error)) from None
        params.check()
        return params

    def check(self):
        for name in ("fref", "vdd", "r", "c1", "c2", "pfd_reset_s", "wide_window_s", "preset_r_tap",
                     "preset_r_switch", "vtile_nominal"):
            _positive(getattr(self, name), name)
        _finite(self.div_delay_s, "div_delay_s")
        _finite(self.leak_a, "leak_a")
        if self.event_charge_c is not None or self.event_vctrl is not None:
            points = _array(self.event_vctrl, "event_vctrl", 1)
            charges = _array(self.event_charge_c, "event_charge_c", 1)
            if points.size != charges.size or np.any(np.diff(points) <= 0):
                raise ModelError("event_charge_c needs one charge at each of increasing event_vctrl points")
            if not isinstance(self.event_code, int) or not 0 <= self.event_code < len(self.icp_up):
                raise ModelError("event_code %r is not a pump code" % (self.event_code,))
        if not self.band_curves:
            raise ModelError("no band curves")
        for band, (vctrl, freq) in self.band_curves.items():
            vctrl = _array(vctrl, "band %s vctrl" % band, 2)
            freq = _array(freq, "band %s frequency" % band, len(vctrl))
            if len(vctrl) != len(freq) or np.any(np.diff(vctrl) <= 0) or np.any(freq <= 0):
                raise ModelError("band %s curve must have increasing vctrl and positive frequencies" % band)
        points = _array(self.icp_vctrl, "icp_vctrl", 1)
        if np.any(np.diff(points) <= 0):
            raise ModelError("icp_vctrl must increase")
        for name in ("icp_up", "icp_dn"):
            table = getattr(self, name)
            if len(table) < 1:
                raise ModelError("%s is empty" % name)
            for code, row in enumerate(table):
                row = _array(row, "%s[%d]" % (name, code), len(points))
                if len(row) != len(points) or np.any(row < 0):
                    raise ModelError("%s[%d] must hold %d currents of at least 0" % (name, code, len(points)))
        if len(self.icp_up) != len(self.icp_dn):
            raise ModelError("icp_up and icp_dn hold different numbers of codes")
        if len(self.icp_up) != PUMP_CODES:
            raise ModelError("the pump tables hold %d codes, the pump has %d" % (len(self.icp_up), PUMP_CODES))
        _array(self.preset_taps, "preset_taps", 1)
        if self.line is not None:
            check_line(self.line)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError("%s must be a finite number, not %r" % (name, value))
    return float(value)


def _positive(value, name):
    if _finite(value, name) <= 0:
        raise ModelError("%s must be positive, not %r" % (name, value))
    return float(value)


def _array(values, name, length):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("%s is not a list of numbers" % name) from None
    if array.ndim != 1 or array.size < length or not np.all(np.isfinite(array)):
        raise ModelError("%s must hold at least %d finite numbers" % (name, length))
    return array


# DELAY LINE

LINE_KEYS = ("launches", "vtile", "fine_max")
LAUNCH_KEYS = ("tap_s", "fine_gain", "thr_share", "thr_fine_change", "supply_factor", "fine_supply_factor",
               "thr_supply_factor", "sense_lag_s")
LINE_SUPPLY_KEYS = ("supply_factor", "fine_supply_factor", "thr_supply_factor")
LINES = ("a", "b")


def check_line(line):
    missing = [key for key in LINE_KEYS if key not in line]
    if missing:
        raise ModelError("line fit lacks %s" % ", ".join(missing))
    supply = _array(line["vtile"], "line vtile", 2)
    if np.any(np.diff(supply) <= 0) or supply[0] <= 0:
        raise ModelError("line vtile points must increase")
    if isinstance(line["fine_max"], bool) or not isinstance(line["fine_max"], int) or line["fine_max"] < 1:
        raise ModelError("line fine_max must be a positive whole code")
    launches = line["launches"]
    if not isinstance(launches, list) or len(launches) != 2 or not all(isinstance(x, dict) for x in launches):
        raise ModelError("line launches must be the fits of the rising and the falling output")
    for launch in launches:
        missing = [key for key in LAUNCH_KEYS if key not in launch]
        if missing:
            raise ModelError("line launch fit lacks %s" % ", ".join(missing))
        taps = _array(launch["tap_s"], "line tap_s", 1)
        if np.any(taps <= 0):
            raise ModelError("line tap delays must be positive")
        _array(launch["fine_gain"], "line fine_gain", len(taps))
        shares = _array(launch["thr_share"], "line thr_share", 2)
        if shares[0] != 0 or np.any(shares[1:] <= 0):
            raise ModelError("line thr_share must be 0 at code 0 and positive above it")
        change = _finite(launch["thr_fine_change"], "line thr_fine_change")
        if not -1 < change < 1:
            raise ModelError("line thr_fine_change must lie between -1 and 1")
        for key in LINE_SUPPLY_KEYS:
            factors = _array(launch[key], "line " + key, len(supply))
            if factors.size != supply.size or np.any(factors <= 0):
                raise ModelError("line %s must hold one positive factor for each vtile point" % key)
        lag = launch["sense_lag_s"]
        if isinstance(lag, bool) or not isinstance(lag, (int, float)) or not 0 <= lag < 1e-9:
            raise ModelError("line sense_lag_s must be a delay below 1 ns")
    if len(launches[0]["tap_s"]) != len(launches[1]["tap_s"]) or \
            len(launches[0]["thr_share"]) != len(launches[1]["thr_share"]):
        raise ModelError("line launch fits differ in their codes")


def supply_interp(vtile, points, factors):
    """A factor between measured supplies as a power of the supply, the end powers carried beyond them.

    Plain floats rather than numpy, as the loop calls it several times a step.
    """
    k = min(max(bisect.bisect_left(points, vtile) - 1, 0), len(points) - 2)
    low, high = math.log(points[k]), math.log(points[k + 1])
    start = math.log(factors[k])
    slope = (math.log(factors[k + 1]) - start) / (high - low)
    return math.exp(start + slope * (math.log(vtile) - low))


def line_delay(params, length, fine, thr, thr_on, vtile, launch):
    """Delay of one wale_dline from launch to output, for the rising (0) or falling (1) output.

    The threshold is a drive reduction, so with thr_on it lengthens the whole
    delay by its share, which moves a little with the fine code.
    """
    line = params.line
    if line is None:
        raise ModelError("the parameters carry no delay-line fit")
    fit = line["launches"][launch]
    if not 0 <= length < len(fit["tap_s"]) or not 0 <= thr < len(fit["thr_share"]):
        raise ModelError("line code out of range (len %d, thr %d)" % (length, thr))
    if not 0 <= fine <= line["fine_max"]:
        raise ModelError("fine code %d out of range" % fine)
    points = line["vtile"]
    delay = fit["tap_s"][length] * (supply_interp(vtile, points, fit["supply_factor"])
                                    + fit["fine_gain"][length] * fine
                                    * supply_interp(vtile, points, fit["fine_supply_factor"]))
    if thr_on:
        share = fit["thr_share"][thr] * (1 + fit["thr_fine_change"] * fine / line["fine_max"])
        delay *= 1 + share * supply_interp(vtile, points, fit["thr_supply_factor"])
    return delay


def sense_late(delay, period, lag=0.0, cycles=1):
    """Reading of a launch taken cycles ph0 periods after it (1 or 2), on a launch of ph0 divided by four.

    The launch toggles every second cycle, so a delay up to four periods reads
    late, from one period for the first reading and two for the second. The
    amplifier decides lag after its clock edge, so every bound moves by lag.
    """
    if cycles not in (1, 2):
        raise ModelError("a launch is read one or two cycles after it, not %r" % cycles)
    return cycles * period + lag < delay < 4 * period + lag


def line_late(params, length, fine, thr, thr_on, vtile, period):
    """Some reading of either output edge of the line reads late."""
    return any(sense_late(line_delay(params, length, fine, thr, thr_on, vtile, launch), period,
                          params.line["launches"][launch]["sense_lag_s"]) for launch in (0, 1))


def line_early(params, length, fine, thr, thr_on, vtile, period):
    """Both output edges of the line arrive before their first reading."""
    return all(line_delay(params, length, fine, thr, thr_on, vtile, launch)
               < period + params.line["launches"][launch]["sense_lag_s"] for launch in (0, 1))


def line_codes(codes, name):
    """Length, fine code, threshold code and enable of line a or b from the logic's outputs."""
    return (int(codes.get("len_" + name, 0)), int(codes.get("fine_" + name, 0)), int(codes.get("thr", 0)),
            int(codes.get("thr_on_" + name, 0)))


def seen_next(seen, clear, late):
    """seen of a sense amplifier at the end of a reference cycle: cleared while clear is high, else sticky."""
    return False if clear else bool(seen or late)


def stretch_request(late, detect):
    """The picker's request, from dicts by line name: a line that reads late while the logic lets it detect."""
    return any(late[name] and detect[name] for name in LINES)


# RING

class Ring:
    """Band curves as shape-preserving cubics, straight beyond the measured points."""

    def __init__(self, params):
        self.curves = {}
        for band, (vctrl, freq) in params.band_curves.items():
            vctrl = np.asarray(vctrl, dtype=float)
            freq = np.asarray(freq, dtype=float)
            curve = interpolate.PchipInterpolator(vctrl, freq, extrapolate=False)
            slope = curve.derivative()
            ends = (vctrl[0], vctrl[-1], freq[0], freq[-1], float(slope(vctrl[0])), float(slope(vctrl[-1])))
            self.curves[int(band)] = (curve, slope, ends)

    def bands(self):
        return sorted(self.curves)

    def frequency(self, band, vctrl):
        return self.frequency_and_gain(band, vctrl)[0]

    def frequency_and_gain(self, band, vctrl):
        try:
            curve, slope, (low, high, f_low, f_high, k_low, k_high) = self.curves[band]
        except KeyError:
            raise ModelError("band %d has no measured curve" % band) from None
        if vctrl < low:
            f, k = f_low + k_low * (vctrl - low), k_low
        elif vctrl > high:
            f, k = f_high + k_high * (vctrl - high), k_high
        else:
            f, k = float(curve(vctrl)), float(slope(vctrl))
        return max(f, 1e6), k


# FILTER

class FilterSegment:
    """Exact response of R + C1 in parallel with C2 to a constant current, with or without preset.

    Each node follows p + q t + sum of w exp(lambda t).
    """

    def __init__(self, params, v1, v2, current, preset_tap=None, network=None):
        c1, c2, r = params.c1, params.c2, params.r
        if preset_tap is None:
            total = c1 + c2
            tau = r * c1 * c2 / total
            mean = (c1 * v1 + c2 * v2) / total
            d_end = current * tau / c2
            d_start = v2 - v1
            self.p = (mean - c2 / total * d_end, mean + c1 / total * d_end)
            self.q = (current / total, current / total)
            self.rates = (-1 / tau,)
            self.w = ((-c2 / total * (d_start - d_end),), (c1 / total * (d_start - d_end),))
        else:
            network = network or PresetNetwork(params)
            drive = network.g_switch * network.alpha * preset_tap
            final = network.final(drive / c1, (current + drive) / c2)
            weights = network.inverse @ (np.array([v1, v2]) - final)
            self.p = (float(final[0]), float(final[1]))
            self.q = (0.0, 0.0)
            self.rates = network.rates
            self.w = tuple(tuple(float(network.vectors[node, k] * weights[k]) for k in range(2))
                           for node in range(2))

    def state(self, t):
        e = [math.exp(rate * t) for rate in self.rates]
        return tuple(self.p[node] + self.q[node] * t + sum(w * x for w, x in zip(self.w[node], e))
                     for node in range(2))

    def integral_v2(self, t):
        return (self.p[1] * t + self.q[1] * t * t / 2
                + sum(w * math.expm1(rate * t) / rate for w, rate in zip(self.w[1], self.rates)))


class PresetNetwork:
    """Both filter nodes switched to a ladder tap of fixed source resistance, solved once for a parameter set."""

    def __init__(self, params):
        g_switch = self.g_switch = 1 / params.preset_r_switch
        g_tap = 1 / params.preset_r_tap
        self.alpha = g_tap / (g_tap + 2 * g_switch)
        beta = g_switch / (g_tap + 2 * g_switch)
        g = 1 / params.r
        self.a = np.array([[(-g - g_switch + g_switch * beta) / params.c1, (g + g_switch * beta) / params.c1],
                           [(g + g_switch * beta) / params.c2, (-g - g_switch + g_switch * beta) / params.c2]])
        rates, vectors = np.linalg.eig(self.a)
        if np.any(np.abs(np.imag(rates)) > 0) or np.any(np.real(rates) >= 0):
            raise ModelError("preset network has rates %s, not two real decaying ones" % rates)
        self.rates = tuple(float(np.real(x)) for x in rates)
        self.vectors = np.real(vectors)
        self.inverse = np.linalg.inv(self.vectors)
        self.a_inverse = np.linalg.inv(self.a)

    def final(self, b1, b2):
        return -(self.a_inverse @ np.array([b1, b2]))


# LOOP

@dataclasses.dataclass
class Cycle:
    fb_edges: list                # fb_clk rising edges, s after the reference edge that starts the period
    count: int
    wide: bool
    late_a: bool                  # None when the parameters carry no line fit
    late_b: bool
    phase_error_s: float          # nearest fb edge minus this reference edge
    vctrl: float                  # at the end of the period
    v_c1: float
    freq_hz: float                # ring frequency averaged over the period
    time_s: float                 # reference edge that starts the period
    charge_c: float               # net pump charge into the filter


class Loop:
    """Event-driven loop from edge to edge, one reference period a step."""

    def __init__(self, params, n, band, icp, vctrl0, v_c1=None, fb_offset_s=0.0, vtile=None):
        params.check()
        self.params = params
        self.ring = Ring(params)
        self.network = PresetNetwork(params)
        self.n, self.band, self.icp = int(n), int(band), int(icp)
        self._check_codes(self.n, self.band, self.icp)
        self.v1 = float(vctrl0 if v_c1 is None else v_c1)
        self.v2 = float(vctrl0)
        self.vtile = params.vtile_nominal if vtile is None else vtile
        self.time = 0.0
        self.hold = False
        self.preset = False
        self.vpreset = LADDER_MID_CODE
        self.divider_running = True
        self.pending = None
        self.up = self.dn = False
        self.up_rise = self.dn_rise = None
        self.reset_at = None
        self.wide_checks = []
        self.fb_arrivals = []
        self.fb_history = []

        # The first fb edge comes at fb_offset_s, from a ring edge one divider
        # delay earlier. An early first edge asserts dn before the first step
        # begins, so the pump's charge up to time 0 is integrated here.
        first_ring_edge = fb_offset_s - params.div_delay_s
        self.last_fb_phase = 0.0
        self.next_fb_phase = float(self.n)
        if fb_offset_s < 0:
            self.phase = params.div_delay_s * self.ring.frequency(self.band, self.v2)
            self.fb_history.append(fb_offset_s)
            self.dn, self.dn_rise = True, fb_offset_s
            self.wide_checks.append(max(fb_offset_s + params.wide_window_s, 0.0))
            t = fb_offset_s
            while t < 0:
                span, event_ring, _ = self._advance(min(-t, SEGMENT_LIMIT_S))
                if event_ring:
                    raise ModelError("first fb edge %.3g s early leaves a ring cycle before the reference"
                                     % fb_offset_s)
                t += span
        else:
            self.phase = -first_ring_edge * self.ring.frequency(self.band, self.v2)
            self.fb_arrivals.append(fb_offset_s)

    def _check_codes(self, n, band, icp):
        if not 1 <= n <= 64:
            raise ModelError("ratio %d out of range" % n)
        if band not in self.ring.curves:
            raise ModelError("band %d has no measured curve" % band)
        if not 0 <= icp < len(self.params.icp_up):
            raise ModelError("current code %d out of range" % icp)

    # PUMP

    def _pump_current(self, v2):
        params = self.params
        current = -params.leak_a
        if self.hold:
            return current
        if self.up:
            current += float(np.interp(v2, params.icp_vctrl, params.icp_up[self.icp]))
        if self.dn:
            current -= float(np.interp(v2, params.icp_vctrl, params.icp_dn[self.icp]))
        # The sources run out of headroom at the rails.
        if v2 >= params.vdd and current > 0 or v2 <= 0 and current < 0:
            current = 0.0
        return current

    def _preset_tap(self):
        if not self.preset:
            return None
        taps = self.params.preset_taps
        return taps[min(self.vpreset, len(taps) - 1)]

    # PFD

    def _ref_edge(self, t):
        if not self.up:
            self.up, self.up_rise = True, t
            self.wide_checks.append(t + self.params.wide_window_s)
        if self.dn and self.reset_at is None:
            self.reset_at = t + self.params.pfd_reset_s

    def _fb_edge(self, t):
        if not self.dn:
            self.dn, self.dn_rise = True, t
            self.wide_checks.append(t + self.params.wide_window_s)
        if self.up and self.reset_at is None:
            self.reset_at = t + self.params.pfd_reset_s

    def _reset(self):
        self.up = self.dn = False
        self.up_rise = self.dn_rise = None
        self.reset_at = None

    def _switch_kick(self):
        """The pump's switching charge at the end of an event, put onto C2 at once."""
        if self.hold:
            return 0.0
        kick = switch_charge(self.params, self.v2)
        self.v2 += kick / self.params.c2
        return kick

    # SEGMENT

    def _advance(self, span):
        """Filter and ring phase over span at the present pump and preset state, stopping at a divider edge."""
        current = self._pump_current(self.v2)
        tap = self._preset_tap()
        segment = FilterSegment(self.params, self.v1, self.v2, current, tap, self.network)
        while tap is not None and span > SEGMENT_LIMIT_S and abs(segment.state(span)[1] - self.v2) > SEGMENT_SWING_V:
            span /= 2

        # Ring phase, linear in vctrl about the segment's mean voltage
        v_end = segment.state(span)[1]
        v_mid = (self.v2 + v_end) / 2
        f_mid, gain = self.ring.frequency_and_gain(self.band, v_mid)

        def phase_at(x):
            return self.phase + (f_mid - gain * v_mid) * x + gain * segment.integral_v2(x)

        event_ring = False
        if self.divider_running and phase_at(span) >= self.next_fb_phase:
            span = optimize.brentq(lambda x: phase_at(x) - self.next_fb_phase, 0.0, span, xtol=1e-16, rtol=1e-15)
            event_ring = True
        self.phase = self.next_fb_phase if event_ring else phase_at(span)
        self.v1, self.v2 = segment.state(span)
        return span, event_ring, current

    # STEP

    def step(self, codes, vtile=None, ref_present=True, period_s=None):
        params = self.params
        period = 1 / params.fref if period_s is None else float(period_s)
        if vtile is not None:
            self.vtile = vtile
        start = self.time
        end = start + period
        fb_edges = []
        wide = False
        charge = 0.0
        phase_start = self.phase
        earlier = [x for x in self.fb_history if x < start][-1:]

        # CODES
        self.hold = bool(codes.get("hold", 0))
        self.preset = bool(codes.get("preset", 0))
        self.vpreset = int(codes.get("vpreset", self.vpreset))
        wanted = (int(codes.get("n", self.n)), int(codes.get("band", self.band)), int(codes.get("icp", self.icp)))
        self._check_codes(*wanted)
        if wanted != (self.n, self.band, self.icp):
            self.pending = (wanted, start + float(codes.get("fb_change_after_s", 0.0)))
        else:
            self.pending = None
        running = bool(codes.get("div_rst_n", 1))
        if running and not self.divider_running:
            self.next_fb_phase = math.floor(self.phase) + self.n
            self.last_fb_phase = None
        self.divider_running = running
        if not running:
            self.fb_arrivals = []

        if ref_present:
            self._ref_edge(start)

        # EVENTS
        t = start
        while True:
            limit = min([end] + [x for x in (self.reset_at,) if x is not None]
                        + self.fb_arrivals[:1] + [x for x in self.wide_checks if x > t])
            # The pump current follows vctrl, so a pulse is cut into short
            # segments. A held pump or a closed preset with the pump off is
            # linear, so its segment runs to the next event.
            if (self.up or self.dn) and not self.hold:
                limit = min(limit, t + SEGMENT_LIMIT_S)
            span, event_ring, current = self._advance(limit - t)
            charge += current * span
            t += span

            if event_ring:
                self.fb_arrivals.append(t + params.div_delay_s)
                self.last_fb_phase = self.next_fb_phase
                self.next_fb_phase += self.n
                continue

            # Events due at t
            for check in [x for x in self.wide_checks if x <= t]:
                self.wide_checks.remove(check)
                if (self.up and self.up_rise is not None and self.up_rise + params.wide_window_s <= check + 1e-18) or \
                   (self.dn and self.dn_rise is not None and self.dn_rise + params.wide_window_s <= check + 1e-18):
                    wide = True
            if self.reset_at is not None and self.reset_at <= t:
                self._reset()
                charge += self._switch_kick()
            while self.fb_arrivals and self.fb_arrivals[0] <= t:
                arrival = self.fb_arrivals.pop(0)
                if arrival >= end:
                    self.fb_arrivals.insert(0, arrival)
                    break
                fb_edges.append(arrival - start)
                self.fb_history = (self.fb_history + [arrival])[-2:]
                self._fb_edge(arrival)
                if self.pending is not None and arrival >= self.pending[1]:
                    (n, band, icp), _ = self.pending
                    self.n, self.band, self.icp = n, band, icp
                    if self.last_fb_phase is not None:
                        self.next_fb_phase = self.last_fb_phase + n
                    self.pending = None
            if t >= end:
                break

        for rise in (self.up_rise if self.up else None, self.dn_rise if self.dn else None):
            if rise is not None and end - rise > params.wide_window_s:
                wide = True
        self.time = end
        freq = (self.phase - phase_start) / period

        # SENSE AMPLIFIERS
        late = {name: None for name in LINES}
        if params.line is not None:
            ring_period = 1 / self.ring.frequency(self.band, self.v2)
            late = {name: line_late(params, *line_codes(codes, name), self.vtile, ring_period) for name in LINES}

        return Cycle(fb_edges=fb_edges, count=len(fb_edges), wide=wide, late_a=late["a"], late_b=late["b"],
                     phase_error_s=_nearest(start, earlier + [start + x for x in fb_edges]), vctrl=self.v2, v_c1=self.v1, freq_hz=freq,
                     time_s=start, charge_c=charge)



def _nearest(start, edges):
    if not edges:
        return math.nan
    return min(edges, key=lambda x: abs(x - start)) - start


# DESIGN VALUES

def plan_params():
    """The loop's design values, for tests and for benches that run before any block is measured."""
    fref = 50e6
    vctrl = [0.4, 0.65, 0.9, 1.15, 1.4]
    curves = {band: (vctrl, [1.0e9 * 0.93 ** band * (1 + 0.6 * (v - 0.9)) for v in vctrl]) for band in range(16)}
    icp = [[nominal_icp(code)] for code in range(PUMP_CODES)]
    taps = [min(0.4 + 0.1 * code, 1.4) for code in range(16)]
    launch = {
        "tap_s": [0.75e-9 * 1.23 ** k for k in range(9)],
        "fine_gain": [0.0018] * 9,
        "thr_share": [0.0125 * k for k in range(8)],
        "thr_fine_change": 0.0,
        "supply_factor": [1.111, 1.0, 0.889],
        "fine_supply_factor": [1.111, 1.0, 0.889],
        "thr_supply_factor": [1.0, 1.0, 1.0],
        "sense_lag_s": 0.0,
    }
    line = {
        "launches": [launch, dict(launch)],
        "vtile": [1.6, 1.8, 2.0],
        "fine_max": 255,
    }
    return Params(fref=fref, vdd=1.8, band_curves=curves, icp_vctrl=[0.9], icp_up=icp,
                  icp_dn=[list(row) for row in icp], r=12e3, c1=40e-12, c2=0.8e-12, pfd_reset_s=150e-12,
                  wide_window_s=1e-9, div_delay_s=300e-12, preset_taps=taps, preset_r_tap=20e3,
                  preset_r_switch=2e3, line=line, source="design values of the plan")


# CALIBRATION

def nominal_icp(code):
    """The plan's pump current for a code, 42 uA at code 4 and the rest in proportion to their units."""
    return 42e-6 * pump_units(code) / pump_units(4)


# The logic's gain calibration counts fb edges over 1024 reference cycles at
# the taps either side of mid, with the pump held, and takes the code whose
# current times that spread lands nearest the spread aimed at for code 4. It
# sees Kvco alone, so a pump that is off in every code keeps its code.
GAIN_SPREAD = 126
PUMP_CODES = 16


def pump_units(code):
    """Pump current of a code in base-leg units, as the logic holds them."""
    return (30 + 3 * (code % 2) + 6 * (code // 2 % 2) + 12 * (code // 8 % 2)) * (13 if code // 4 % 2 else 7)


# icp2 scales every leg and icp3 is the largest leg, so by rising current icp2
# ranks above icp3.
RISING_CODES = sorted(range(PUMP_CODES), key=pump_units)


def gain_code(spread):
    """Current code for a count spread, with each boundary halfway between neighbouring products."""
    rank = 0
    for below, above in zip(RISING_CODES, RISING_CODES[1:]):
        if spread < 2 * GAIN_SPREAD * pump_units(4) // (pump_units(below) + pump_units(above)):
            rank += 1
    return RISING_CODES[rank]


def gain_miss(code, spread):
    return abs(pump_units(code) * spread - GAIN_SPREAD * pump_units(4))


def gain_short(code, spread):
    """The top code still short of the target, or the bottom code above it."""
    product = pump_units(code) * spread
    target = GAIN_SPREAD * pump_units(4)
    return code == RISING_CODES[-1] and product < target or code == RISING_CODES[0] and product > target


def fb_count(ring, params, band, n, vctrl, cycles):
    return math.floor(cycles * ring.frequency(band, vctrl) / (n * params.fref))


def band_trials(params, n, ring=None):
    """The logic's band search on counts at the mid tap, slower bands having larger codes.

    Returns the band kept, the band that the binary trials found, and the count errors of that band and
    of the next slower one (None where there is no slower band).
    """
    ring = ring or Ring(params)
    mid = params.preset_taps[LADDER_MID_CODE]
    found = 0
    for bit in (8, 4, 2, 1):
        trial = found | bit
        if trial in ring.curves and fb_count(ring, params, trial, n, mid, BAND_CYCLES) > BAND_CYCLES:
            found = trial
    if found not in ring.curves:
        raise ModelError("band search for N = %d ended on band %d, which has no measured curve" % (n, found))
    error_lower = abs(fb_count(ring, params, found, n, mid, BAND_CYCLES) - BAND_CYCLES)
    error_upper = None
    best = found
    if found + 1 in ring.curves:
        error_upper = abs(fb_count(ring, params, found + 1, n, mid, BAND_CYCLES) - BAND_CYCLES)
        if error_upper < error_lower:
            best = found + 1
    if not ring.frequency(best, params.preset_taps[0]) <= n * params.fref <= ring.frequency(best, params.preset_taps[10]):
        raise ModelError("no band reaches %.0f MHz" % (n * params.fref / 1e6))
    return best, found, error_lower, error_upper


def search_band(params, n, ring=None):
    return band_trials(params, n, ring)[0]


def preset_count(params, ring, band, n, state, code, wait_cycles, cycles):
    """fb edges over cycles reference periods that begin wait_cycles after the preset moves to a tap, pump held.

    Returns the count and the filter state (v_c1, v_c2) at the end of the count.
    """
    tap = params.preset_taps[min(code, len(params.preset_taps) - 1)]
    segment = FilterSegment(params, state[0], state[1], -params.leak_a, preset_tap=tap)
    period = 1 / params.fref
    start, end = wait_cycles * period, (wait_cycles + cycles) * period
    ring_cycles, _ = integrate.quad(lambda t: ring.frequency(band, segment.state(t)[1]), start, end,
                                    limit=200, epsabs=1e-6, epsrel=1e-10)
    return math.floor(ring_cycles / n), segment.state(end)


def gain_spread(params, n, band, ring=None, wait_cycles=PRESET_WAIT_CYCLES, state=None):
    """Count at the 1.0 V tap less the count at the 0.8 V tap, over 1024 cycles each, as the logic counts them.

    The high tap is counted after a preset from state (the settled mid tap by default), and the low tap
    after one from the high tap, each wait_cycles after the change. With wait_cycles None both taps are
    taken as settled. Returns the spread and the filter state at the end of the low count.
    """
    ring = ring or Ring(params)
    high_code, low_code = LADDER_MID_CODE + 1, LADDER_MID_CODE - 1
    if wait_cycles is None:
        high = fb_count(ring, params, band, n, params.preset_taps[high_code], KVCO_CYCLES)
        low = fb_count(ring, params, band, n, params.preset_taps[low_code], KVCO_CYCLES)
        state = (params.preset_taps[low_code],) * 2
    else:
        mid = params.preset_taps[LADDER_MID_CODE]
        high, state = preset_count(params, ring, band, n, state or (mid, mid), high_code, wait_cycles, KVCO_CYCLES)
        low, state = preset_count(params, ring, band, n, state, low_code, wait_cycles, KVCO_CYCLES)
    return max(high - low, 0), state


def _pump_code(params, code):
    if code >= len(params.icp_up):
        raise ModelError("calibration chose pump code %d, the pump tables hold %d codes" % (code, len(params.icp_up)))
    return code


def choose_icp(params, n, band, ring=None, wait_cycles=PRESET_WAIT_CYCLES):
    """Current code from the gain counted in one band, and the relative Kvco that the count gives."""
    spread, _ = gain_spread(params, n, band, ring, wait_cycles)
    kvco = spread * n * params.fref / KVCO_CYCLES / (2 * KVCO_SPAN_V)
    return _pump_code(params, gain_code(spread)), kvco


def gain_calibration(params, n, ring=None, wait_cycles=PRESET_WAIT_CYCLES):
    """Band and current code as the logic sets them, with its second band where the code runs out.

    Where the top code is still short of the target, or the bottom code above it, the logic counts the
    gain again in the other band either side of the target, if that band's count is within the margin,
    and keeps the band whose code lands nearer.
    """
    ring = ring or Ring(params)
    best, found, error_lower, error_upper = band_trials(params, n, ring)
    spread, state = gain_spread(params, n, best, ring, wait_cycles)
    code = _pump_code(params, gain_code(spread))
    result = {"band": best, "icp": code, "spread": spread, "retried": False}
    if best == found:
        other, valid = found + 1, error_upper is not None and error_upper <= BAND_MARGIN
    else:
        other, valid = found, error_lower <= BAND_MARGIN
    if gain_short(code, spread) and valid and other in ring.curves:
        result["retried"] = True
        other_spread, _ = gain_spread(params, n, other, ring, wait_cycles, state)
        other_code = _pump_code(params, gain_code(other_spread))
        if gain_miss(code, spread) > gain_miss(other_code, other_spread):
            result.update(band=other, icp=other_code, spread=other_spread)
    return result


def calibrate(params, n, ring=None):
    result = gain_calibration(params, n, ring)
    return result["band"], result["icp"]


# SETTLED STATE AND STEPS

SETTLE_CYCLES = 150


def lock_voltage(params, n, band, ring=None):
    ring = ring or Ring(params)
    target = n * params.fref
    low, high = 0.0, params.vdd
    if not ring.frequency(band, low) < target < ring.frequency(band, high):
        raise ModelError("band %d does not reach %.0f MHz" % (band, target / 1e6))
    return optimize.brentq(lambda v: ring.frequency(band, v) - target, low, high, xtol=1e-9)


def switch_charge(params, vctrl):
    """Charge of an event at zero phase error beyond both currents over the reset delay.

    It is measured at one code and taken as the same at every code, as it comes
    from the steering switches, which no code changes.
    """
    if params.event_charge_c is None:
        return 0.0
    code = params.event_code
    up = float(np.interp(vctrl, params.icp_vctrl, params.icp_up[code]))
    dn = float(np.interp(vctrl, params.icp_vctrl, params.icp_dn[code]))
    return float(np.interp(vctrl, params.event_vctrl, params.event_charge_c)) - params.pfd_reset_s * (up - dn)


def static_offset(params, icp, vctrl):
    """Phase error at which the net charge of a reference cycle is zero."""
    up = float(np.interp(vctrl, params.icp_vctrl, params.icp_up[icp]))
    dn = float(np.interp(vctrl, params.icp_vctrl, params.icp_dn[icp]))
    net = params.pfd_reset_s * (up - dn) + switch_charge(params, vctrl) - params.leak_a / params.fref
    return -net / up if net <= 0 else -net / dn


def settled_state(params, n, icp, band=None):
    """Filter voltages and phase error at a reference edge once the loop has settled."""
    ring = Ring(params)
    band = search_band(params, n, ring) if band is None else band
    vctrl = lock_voltage(params, n, band, ring)
    offset = static_offset(params, icp, vctrl)
    loop = Loop(params, n, band, icp, vctrl, fb_offset_s=offset)
    codes = dict(n=n, band=band, icp=icp)
    errors = [loop.step(codes).phase_error_s for _ in range(SETTLE_CYCLES)]
    return {"vctrl": loop.v2, "v_c1": loop.v1, "v_c2": loop.v2, "band": band, "icp": icp,
            "phase_error_s": float(errors[-1])}


def phase_step(params, n, icp, start_error_s, step_s, step_cycle, cycles, band=None, steps=None):
    """Phase error (fb minus ref) of each reference cycle from a settled loop started start_error_s late.

    Reference edges from step_cycle on come step_s later. A list of steps, each (cycle, seconds), takes
    the place of the single step when it is given.
    """
    steps = [(step_cycle, step_s)] if steps is None else list(steps)
    shifts = {}
    for cycle, size in steps:
        if int(cycle) != cycle or not 1 <= cycle < cycles + 1:
            raise ModelError("reference step at cycle %r lies outside cycles 1 to %d" % (cycle, cycles))
        shifts[int(cycle)] = shifts.get(int(cycle), 0.0) + _finite(size, "reference step")
    state = settled_state(params, n, icp, band)
    loop = Loop(params, n, state["band"], icp, state["v_c2"], v_c1=state["v_c1"], fb_offset_s=start_error_s)
    codes = dict(n=n, band=state["band"], icp=icp)
    period = 1 / params.fref
    errors = []
    for cycle in range(cycles):
        errors.append(loop.step(codes, period_s=period + shifts.get(cycle + 1, 0.0)).phase_error_s)
    return np.array(errors)


def closed_loop(params, n, icp, band=None, cycles=300, step_s=1e-12, max_cycles=2400):
    """-3 dB bandwidth and peaking of fb timing against reference timing, from small reference steps.

    A step response that has not settled by the end of its window is run on, doubling the window up to
    max_cycles.
    """
    state = settled_state(params, n, icp, band)
    codes = dict(n=n, band=state["band"], icp=icp)
    period = 1 / params.fref
    shifts = (step_s, -step_s)
    loops = [Loop(params, n, state["band"], icp, state["v_c2"], v_c1=state["v_c1"],
                  fb_offset_s=state["phase_error_s"]) for _ in shifts]
    errors = [[] for _ in shifts]
    while True:
        for loop, shift, record in zip(loops, shifts, errors):
            while len(record) < cycles:
                length = period + (shift if not record else 0.0)
                record.append(loop.step(codes, period_s=length).phase_error_s)
        responses = [np.array(record[1:]) + shift for record, shift in zip(errors, shifts)]
        step = (responses[0] - responses[1]) / (2 * step_s)
        if abs(step[-1] - 1) <= 1e-3:
            break
        if cycles >= max_cycles:
            raise NotSettled("the step response of N = %d ends at %.4f of the step after %d cycles"
                             % (n, step[-1], cycles))
        cycles = min(2 * cycles, max_cycles)
    impulse = np.diff(np.r_[0.0, step])
    freq = np.geomspace(1e4, params.fref / 2, 2000)
    z = np.exp(-2j * np.pi * np.outer(freq / params.fref, np.arange(len(impulse))))
    gain = 20 * np.log10(np.abs(z @ impulse))
    below = np.flatnonzero(gain < -3.0103)
    if below.size == 0:
        raise ModelError("closed loop of N = %d never falls 3 dB" % n)
    k = below[0]
    if k == 0:
        raise ModelError("closed loop of N = %d is below -3 dB at %.0f Hz" % (n, freq[0]))
    fraction = (gain[k - 1] + 3.0103) / (gain[k - 1] - gain[k])
    bandwidth = float(np.exp(np.log(freq[k - 1]) + fraction * np.log(freq[k] / freq[k - 1])))
    return bandwidth, float(max(gain.max(), 0.0))


SETTLE_STOP_S = 6e-6

# The logic works out both lines' codes for the new ratio before it sends the
# word, which reaches the divider about ten reference cycles after the write.
WRITE_LATENCY_PERIODS = 10


def settle_after_write(params, n_from, n_to, latency_s=None, tolerance=SETTLE_TOLERANCE, stop_s=SETTLE_STOP_S,
                       quiet_s=2e-6, calibration=None, state=None):
    """Time from a ratio write until the ring frequency, averaged over each reference period, stays within tolerance."""
    calibration = calibration or {}
    ring = Ring(params)
    band_from, icp_from = calibration.get(n_from) or calibrate(params, n_from, ring)
    band_to, icp_to = calibration.get(n_to) or calibrate(params, n_to, ring)
    state = state or settled_state(params, n_from, icp_from, band_from)
    loop = Loop(params, n_from, band_from, icp_from, state["v_c2"], v_c1=state["v_c1"],
                fb_offset_s=state["phase_error_s"])
    period = 1 / params.fref
    latency = WRITE_LATENCY_PERIODS * period if latency_s is None else latency_s
    codes = dict(n=n_to, band=band_to, icp=icp_to, fb_change_after_s=latency)
    target = n_to * params.fref
    last_outside = 0.0
    elapsed = 0.0
    while elapsed < stop_s:
        cycle = loop.step(codes)
        codes.pop("fb_change_after_s", None)
        if loop.pending is not None:
            codes["fb_change_after_s"] = max(0.0, loop.pending[1] - loop.time)
        elapsed += period
        if abs(cycle.freq_hz / target - 1) > tolerance:
            last_outside = elapsed
        elif elapsed - last_outside >= quiet_s:
            return last_outside
    raise NotSettled("write %d to %d not settled within %.1f us" % (n_from, n_to, stop_s * 1e6))


# START-UP SEQUENCE

LOCK_CYCLES = 32
LOCK_PHASE_BAND_S = 50e-12
PRESET_SETTLED_V = 5e-3


def preset_time(params, v_c1, v_c2, code, tolerance=PRESET_SETTLED_V):
    """Time for both filter nodes to come within tolerance of a ladder tap, pump held."""
    tap = params.preset_taps[min(code, len(params.preset_taps) - 1)]
    segment = FilterSegment(params, v_c1, v_c2, -params.leak_a, preset_tap=tap)
    error = lambda t: max(abs(v - tap) for v in segment.state(t)) - tolerance
    if error(0.0) <= 0:
        return 0.0, tap
    slowest = 1 / min(abs(rate) for rate in segment.rates)
    end = slowest
    while error(end) > 0:
        end *= 2
        if end > 1e-3:
            raise ModelError("preset to tap %d does not settle" % code)
    return optimize.brentq(error, 0.0, end, xtol=1e-12), tap


def lock_time(params, n, band, icp, vctrl, v_c1=None, stop_s=10e-6):
    """Time from release until lock asserts for good with the phase error within 50 ps of its final value.

    The divider restarts on the reference edge of the release and the pump waits one reference cycle, as
    the sequencer releases them. Lock asserts after 32 reference cycles in a row without a wide pulse.
    """
    ring = Ring(params)
    period = 1 / params.fref
    first_fb = n / ring.frequency(band, vctrl) + params.div_delay_s - period
    loop = Loop(params, n, band, icp, vctrl, v_c1=v_c1, fb_offset_s=first_fb)
    codes = dict(n=n, band=band, icp=icp)
    quiet, lock_at, records = 0, None, []
    while loop.time < stop_s:
        cycle = loop.step(codes)
        quiet = 0 if cycle.wide else quiet + 1
        if quiet == LOCK_CYCLES and lock_at is None:
            lock_at = loop.time
        elif quiet == 0:
            lock_at = None
        records.append((loop.time, cycle.phase_error_s))
    if lock_at is None:
        raise NotSettled("N = %d does not lock within %.1f us" % (n, stop_s * 1e6))
    final = np.mean([error for _, error in records[-10:]])
    outside = [t for t, error in records if abs(error - final) > LOCK_PHASE_BAND_S]
    return period + max([lock_at] + [t for t in outside]), loop


# The logic's sequencer, in reference cycles
BIAS_CYCLES = 128                 # wait for the bias after reset or recal
LINK_CYCLES = 6                   # word handshake, three fb_clk and two ref_clk flops with fb_clk near fref
COUNT_LEAD_CYCLES = 2 + LINK_CYCLES   # set-up, send and handshake ahead of each wait
LINE_READ_CYCLES = 5              # codes, two cycles of launches, two synchronizer flops
LINE_LAST = 8
FINE_BITS = 8


def line_cycles(params, n, thr=0):
    """Reference cycles of the search of both lines at one ratio, line A and then line B.

    Each line steps up from the shortest length at the mid fine code with its threshold switched in, until
    a length reads late after an early one, and then searches the fine code bit by bit there and at the
    length below. Without a line fit the scan is taken to run through every length.
    """
    length = LINE_LAST
    if params.line is not None:
        ring_period = 1 / (n * params.fref)
        fine_mid = (params.line["fine_max"] + 1) // 2
        seen_early = False
        for k in range(min(LINE_LAST + 1, len(params.line["launches"][0]["tap_s"]))):
            codes = (k, fine_mid, thr, 1, params.vtile_nominal, ring_period)
            if seen_early and line_late(params, *codes):
                length = k
                break
            seen_early = seen_early or line_early(params, *codes)
    searches = 2 if length > 0 else 1
    return len(LINES) * LINE_READ_CYCLES * (length + 1 + searches * FINE_BITS)


def start_up(params, ratios, programmed):
    """The logic's calibration from reset, ratio by ratio, until lock at the programmed ratio.

    Each ratio takes six band counts and two or four gain counts, each after the word handshake and its
    wait, a release from the mid tap, lock, and the search of both lines. With
    no ratios given, the programmed ratio alone is calibrated. Returns the time of each step for every
    ratio and the total, in seconds from reset.
    """
    ring = Ring(params)
    period = 1 / params.fref
    sequence = list(ratios) or [programmed]
    steps = []
    for n in sequence:
        calibration = gain_calibration(params, n, ring)
        band, icp = calibration["band"], calibration["icp"]
        gain_counts = 4 if calibration["retried"] else 2

        # Release from the mid tap after the short wait that follows the count at the low tap
        low = params.preset_taps[LADDER_MID_CODE - 1]
        release = FilterSegment(params, low, low, -params.leak_a, preset_tap=params.preset_taps[LADDER_MID_CODE])
        v_c1, v_c2 = release.state(BAND_WAIT_CYCLES * period)
        locked, _ = lock_time(params, n, band, icp, v_c2, v_c1=v_c1)

        # The first band count and the gain counts follow a change of tap, the other band counts a band change.
        waits = ((COUNT_LEAD_CYCLES + PRESET_WAIT_CYCLES) * (1 + gain_counts)
                 + (COUNT_LEAD_CYCLES + BAND_WAIT_CYCLES) * 6)
        steps.append({"n": n, "band": band, "icp": icp, "retried": calibration["retried"],
                      "wait_s": (1 + waits + 1) * period,
                      "search_s": 6 * BAND_CYCLES * period,
                      "count_s": gain_counts * KVCO_CYCLES * period,
                      "lock_s": locked,
                      "line_s": line_cycles(params, n) * period})
    total = BIAS_CYCLES * period + sum(sum(v for k, v in step.items() if k.endswith("_s")) for step in steps)

    # The lock detector restarts when calibration finishes, and clk_tile waits for it.
    total += (1 + LOCK_CYCLES) * period
    if sequence[-1] != programmed:
        total += settle_after_write(params, sequence[-1], programmed)
    return steps, total
