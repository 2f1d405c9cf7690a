import numpy as np

SPUR_FLOOR_DBC = -200.0
MIN_SPUR_EDGES = 8  # edges in the spur window, for a four-term fit
SPAN_SLACK = 0.01   # share of a spur period by which a record may fall short
RECORD_SLACK = 1e-6  # relative shortfall of a record's end still taken as its stop time, for rounded stop times
MAX_SETTLE_RATIO = 0.7


class MeasurementError(ValueError):
    pass


class LockNotReached(MeasurementError):
    pass


class NotSettled(MeasurementError):
    pass


# INPUT CHECKS

def _vector(values, name, min_length=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    if np.iscomplexobj(values):
        raise MeasurementError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(f"{name} has {array.size} points, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name} holds NaN or infinite values, first at index {bad}")
    return array


def _increasing(values, name, min_length=1):
    array = _vector(values, name, min_length)
    steps = np.diff(array)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"{name} is not strictly increasing at index {bad + 1} "
            f"({array[bad]:.6g} then {array[bad + 1]:.6g})")
    return array


def _same_length(first, first_name, second, second_name):
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _scalar(value, name):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if np.ndim(value) != 0 or np.iscomplexobj(value) or isinstance(value, (str, bytes)):
        raise MeasurementError(f"{name} must be a real number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a real number, not {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is {number}")
    return number


def _positive(value, name):
    number = _scalar(value, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, not {number:.6g}")
    return number


def _count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be an integer, not {value!r}")
    if value < 1:
        raise MeasurementError(f"{name} must be at least 1, not {value}")
    return int(value)


# EDGES AND PERIODS

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t = _increasing(t, "t", 2)
    v = _vector(v, "v", 2)
    _same_length(t, "t", v, "v")
    level = _scalar(level, "level")

    # A sample exactly at level counts as high, so rises and falls alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasurementError(f'edge must be "rise" or "fall", not {edge!r}')

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    return np.diff(_increasing(edges, "edges", 2))


def period_pp_ps(edges):
    """Peak-to-peak of the periods between edges, in ps."""
    edges = _increasing(edges, "edges", 3)
    return float(np.ptp(np.diff(edges)) * 1e12)


def tie(edges):
    """Time-interval error in s, after removing the least-squares line of edge time against index."""
    edges = _increasing(edges, "edges", 3)
    index = np.arange(edges.size) - (edges.size - 1) / 2
    centred = edges - edges.mean()
    slope = index @ centred / (index @ index)
    return centred - slope * index


def half_rate_split(edges):
    """Peak-to-peak of the alternate-cycle pattern of the periods, and of the periods without it, in ps.

    The pattern is the least-squares fit of a mean, a line and a term of sign
    alternating from period to period, so a drift of the period is not taken
    for it.
    """
    edges = _increasing(edges, "edges", 5)
    period = np.diff(edges)
    index = np.arange(period.size)
    alternating = np.where(index % 2 == 0, 1.0, -1.0)
    columns = np.column_stack([np.ones(period.size), index - index.mean(), alternating])
    solution = np.linalg.lstsq(columns, period, rcond=None)[0]
    rest = period - solution[2] * alternating
    return float(2 * abs(solution[2]) * 1e12), float(np.ptp(rest) * 1e12)


# SPUR

def spur_dbc(edges, f_spur):
    """Phase-modulation sideband at f_spur relative to the carrier, in dBc."""
    edges = _increasing(edges, "edges", 3)
    f_spur = _positive(f_spur, "f_spur")

    # WINDOW OF WHOLE SPUR PERIODS
    # A record of exactly whole periods keeps its last edge. The span may fall a
    # hundredth of a period short, because the loop's frequency error leaves a
    # record of k reference periods some picoseconds short of them.
    span_cycles = (edges[-1] - edges[0]) * f_spur
    spur_cycles = int(np.floor(span_cycles + SPAN_SLACK))
    if spur_cycles < 2:
        raise MeasurementError(
            f"edges cover {span_cycles:.3g} periods of {f_spur:.6g} Hz, at least 2 needed")
    window_end = edges[0] + spur_cycles / f_spur
    stop = int(np.argmin(np.abs(edges - window_end)))
    window = edges[:stop + 1]
    if window.size < MIN_SPUR_EDGES:
        raise MeasurementError(
            f"{window.size} edges in the spur window, at least {MIN_SPUR_EDGES} needed")
    f_out = (window.size - 1) / (window[-1] - window[0])
    if f_spur >= f_out / 2:
        raise MeasurementError(
            f"f_spur {f_spur:.6g} Hz is not below half the edge rate {f_out:.6g} Hz")

    # SINE AND COSINE FIT
    # Harmonics of f_spur below 0.45 of the edge rate are fitted along with it.
    # The line is not orthogonal to a harmonic, so without them a harmonic leaks
    # into the fundamental at about 35 dB below its own level.
    error = tie(window)
    scale = np.max(np.abs(error))
    if scale == 0:
        return SPUR_FLOOR_DBC
    phase = 2 * np.pi * f_spur * (window - error)
    index = np.arange(window.size) - (window.size - 1) / 2
    columns = [np.ones(window.size), index / window.size]
    harmonics = max(1, int(np.ceil(0.45 * f_out / f_spur)) - 1)
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), error / scale, rcond=None)[0]
    amplitude = np.hypot(solution[2], solution[3]) * scale

    beta = 2 * np.pi * f_out * amplitude
    if beta == 0:
        return SPUR_FLOOR_DBC
    return float(max(20 * np.log10(beta / 2), SPUR_FLOOR_DBC))


# LOCK AND SETTLING

def lock_time_us(t, lock, vdd):
    """Time in us of the last rise of lock through vdd/2, after which it stays high."""
    t = _increasing(t, "t", 2)
    lock = _vector(lock, "lock", 2)
    _same_length(t, "t", lock, "lock")
    threshold = _positive(vdd, "vdd") / 2

    if lock[-1] < threshold:
        raise LockNotReached(
            f"lock is {lock[-1]:.3g} V at the end of the record ({t[-1] * 1e6:.4g} us), "
            f"below {threshold:.3g} V")
    rises = crossings(t, lock, threshold, "rise")
    if rises.size == 0:
        raise MeasurementError("lock is high from the first sample, so acquisition is not in the record")
    return float(rises[-1] * 1e6)


def settle_time_us(t_edges, periods, target_period, tol, t_start):
    """Time in us after t_start from which every period is within tol (relative) of target_period.

    Each period is tagged by the time of the edge that ends it.
    """
    times = _increasing(t_edges, "t_edges", 1)
    periods = _vector(periods, "periods", 1)
    _same_length(times, "t_edges", periods, "periods")
    if np.any(periods <= 0):
        raise MeasurementError("periods must be positive")
    target_period = _positive(target_period, "target_period")
    tol = _positive(tol, "tol")
    t_start = _scalar(t_start, "t_start")

    after = times >= t_start
    if not np.any(after):
        raise MeasurementError(f"no period ends after t_start ({t_start * 1e6:.4g} us)")
    times, periods = times[after], periods[after]

    outside = np.abs(periods / target_period - 1) > tol
    if outside[-1]:
        raise NotSettled(
            f"last period {periods[-1] * 1e12:.1f} ps is outside {tol:.3g} of "
            f"{target_period * 1e12:.1f} ps")
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float((times[last] - t_start) * 1e6)


# POWER

def power_mw(t, i, v, t0, t1):
    """Mean power in mW delivered by a voltage source over [t0, t1].

    i is the current ngspice reports through the source, negative when it delivers power.
    """
    t = _increasing(t, "t", 2)
    i = _vector(i, "i", 2)
    _same_length(t, "t", i, "i")
    if np.ndim(v) == 0:
        v = np.full(t.size, _scalar(v, "v"))
    else:
        v = _vector(v, "v", 2)
        _same_length(t, "t", v, "v")
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if not t0 < t1:
        raise MeasurementError(f"t0 ({t0:.6g} s) must be before t1 ({t1:.6g} s)")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"window {t0:.6g} to {t1:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    power = np.interp(grid, t, -i * v)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return float(energy / (t1 - t0) * 1e3)


# LOOP CHECKS

def count_errors(ref_edges, osc_edges, n, lead=0.0):
    """Reference cycles whose count of oscillator rising edges differs from n.

    lead is how far the oscillator edge that makes the feedback edge leads the
    reference edge in lock (the divider's delay), and the windows move with it.
    """
    ref = _increasing(ref_edges, "ref_edges", 2)
    osc = _increasing(osc_edges, "osc_edges", 2)
    n = _count(n, "n")
    lead = _scalar(lead, "lead")

    # Windows shifted by half an oscillator period, so that an edge aligned with
    # a reference edge is never split by jitter between two cycles.
    period = (osc[-1] - osc[0]) / (osc.size - 1)
    if abs(lead) >= period * n / 2:
        raise MeasurementError(f"lead {lead * 1e9:.4g} ns is not within half a reference period")
    starts = ref[:-1] - lead + period / 2
    ends = ref[1:] - lead + period / 2
    if osc[0] > starts[0] + period:
        raise MeasurementError(
            f"oscillator edges start at {osc[0] * 1e9:.4g} ns, after the first reference cycle begins")
    if osc[-1] < ends[-1] - period:
        raise MeasurementError(
            f"oscillator edges end at {osc[-1] * 1e9:.4g} ns, before the last reference cycle ends")

    counts = np.searchsorted(osc, ends) - np.searchsorted(osc, starts)
    return int(np.count_nonzero(counts != n))


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, in s (positive when feedback is late)."""
    ref = _increasing(ref_edges, "ref_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 2)

    half_period = (fb[-1] - fb[0]) / (fb.size - 1) / 2
    if ref[0] < fb[0] - half_period or ref[-1] > fb[-1] + half_period:
        raise MeasurementError(
            f"reference edges {ref[0] * 1e9:.4g} to {ref[-1] * 1e9:.4g} ns reach beyond "
            f"the feedback edges {fb[0] * 1e9:.4g} to {fb[-1] * 1e9:.4g} ns")

    after = np.searchsorted(fb, ref)
    later = fb[np.minimum(after, fb.size - 1)]
    earlier = fb[np.maximum(after - 1, 0)]
    nearest = np.where(later - ref <= ref - earlier, later, earlier)
    return nearest - ref


def sign_check(phase_err, charge, min_error):
    """Wrong-way cycles, and the cycles judged with feedback late and early.

    Returns (errors, late, early). A cycle is judged when |phase_err| > min_error,
    and late feedback (positive error) needs positive charge.
    """
    error = _vector(phase_err, "phase_err", 1)
    late = int(np.count_nonzero(error > _scalar(min_error, "min_error")))
    early = int(np.count_nonzero(error < -_scalar(min_error, "min_error")))
    return sign_errors(phase_err, charge, min_error), late, early


def sign_errors(phase_err, charge, min_error):
    """Cycles with |phase_err| > min_error whose charge does not reduce the error.

    Late feedback (positive error) needs positive charge, which raises vctrl.
    Zero charge on such a cycle counts as an error.
    """
    error = _vector(phase_err, "phase_err", 1)
    charge = _vector(charge, "charge", 1)
    _same_length(error, "phase_err", charge, "charge")
    min_error = _scalar(min_error, "min_error")
    if min_error < 0:
        raise MeasurementError(f"min_error must not be negative, not {min_error:.6g}")

    checked = np.abs(error) > min_error
    wrong = np.sign(charge) != np.sign(error)
    return int(np.count_nonzero(checked & wrong))


def settled_offset(phase_err, tolerance):
    """Mean phase error of a run that stays within tolerance of it, in s."""
    error = _vector(phase_err, "phase_err", 2)
    tolerance = _positive(tolerance, "tolerance")
    offset = float(np.mean(error))
    spread = float(np.max(np.abs(error - offset)))
    if spread > tolerance:
        raise NotSettled(
            f"phase error strays {spread * 1e12:.1f} ps from its mean {offset * 1e12:.1f} ps, "
            f"more than {tolerance * 1e12:.1f} ps")
    return offset


def phase_drift(phase_err):
    """Least-squares slope of the phase error against the cycle index, in s a cycle."""
    error = _vector(phase_err, "phase_err", 3)
    index = np.arange(error.size) - (error.size - 1) / 2
    return float(index @ (error - error.mean()) / (index @ index))


def event_charge(t, current, edge, before, after, quiet):
    """Charge of one pump event about an edge, and the steady current after it.

    The event runs from before ahead of the edge to after past it, and the
    steady current is the mean over the quiet time that follows. The steady
    current's share of the event window is taken out of the event's charge.
    Returns (charge in C, current in A).
    """
    t = _increasing(t, "t", 2)
    current = _vector(current, "current", 2)
    _same_length(t, "t", current, "current")
    edge = _scalar(edge, "edge")
    before, after, quiet = (_positive(x, name) for x, name in ((before, "before"), (after, "after"), (quiet, "quiet")))
    start, middle, stop = edge - before, edge + after, edge + after + quiet
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"event window {start * 1e9:.4g} to {stop * 1e9:.4g} ns reaches beyond the record "
            f"{t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    stored = np.interp([start, middle, stop], t, cumulative)
    steady = (stored[2] - stored[1]) / quiet
    return float(stored[1] - stored[0] - steady * (before + after)), float(steady)


def step_error_pct(measured, predicted, step):
    """Largest difference between two per-cycle phase errors, in percent of the step."""
    measured = _vector(measured, "measured", 1)
    predicted = _vector(predicted, "predicted", 1)
    _same_length(measured, "measured", predicted, "predicted")
    step = _scalar(step, "step")
    if step == 0:
        raise MeasurementError("step must not be zero")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def cycle_charge(t, v_c1, v_c2, ref_edges, c1, c2):
    """Charge into the filter over each reference cycle, in C.

    A cycle runs from halfway after the previous reference edge to halfway
    before the next, so a pump pulse on either side of its edge falls inside it.
    """
    t = _increasing(t, "t", 2)
    v_c1 = _vector(v_c1, "v_c1", 2)
    v_c2 = _vector(v_c2, "v_c2", 2)
    _same_length(t, "t", v_c1, "v_c1")
    _same_length(t, "t", v_c2, "v_c2")
    ref = _increasing(ref_edges, "ref_edges", 2)
    c1 = _positive(c1, "c1")
    c2 = _positive(c2, "c2")
    middles = (ref[:-1] + ref[1:]) / 2
    bounds = np.concatenate([[ref[0] - (middles[0] - ref[0])], middles, [ref[-1] + (ref[-1] - middles[-1])]])
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasurementError(
            f"cycles {bounds[0] * 1e9:.4g} to {bounds[-1] * 1e9:.4g} ns reach beyond the record "
            f"{t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns")
    stored = c1 * np.interp(bounds, t, v_c1) + c2 * np.interp(bounds, t, v_c2)
    return np.diff(stored)


# SETTLING WITH LOCK

def record_complete(t, t_stop):
    """Fails when a record ends before its stop time."""
    t = _increasing(t, "t", 2)
    t_stop = _positive(t_stop, "t_stop")
    if t[-1] < t_stop * (1 - RECORD_SLACK):
        raise MeasurementError(
            f"record ends at {t[-1] * 1e6:.6g} us, before its stop time {t_stop * 1e6:.6g} us")


def settled_lock_time_us(t, lock, vdd, ref_edges, phase_err, tolerance, final_cycles, t_stop):
    """Time in us after which lock stays high and the phase error stays near its final value.

    phase_err[k] belongs to ref_edges[k]. The final value is the mean of the
    last final_cycles errors, each of which must lie within tolerance of it.
    Returns the time and the final value in s.
    """
    record_complete(t, t_stop)
    locked = lock_time_us(t, lock, vdd) * 1e-6
    ref = _increasing(ref_edges, "ref_edges", 1)
    error = _vector(phase_err, "phase_err", 1)
    _same_length(ref, "ref_edges", error, "phase_err")
    tolerance = _positive(tolerance, "tolerance")
    final_cycles = _count(final_cycles, "final_cycles")
    if error.size < final_cycles:
        raise MeasurementError(f"{error.size} phase errors, at least {final_cycles} needed")

    final = float(np.mean(error[-final_cycles:]))
    outside = np.abs(error - final) > tolerance
    if np.any(outside[-final_cycles:]):
        raise NotSettled(
            f"phase error still moves by more than {tolerance * 1e12:.1f} ps over the last "
            f"{final_cycles} reference cycles")
    settled = ref[np.flatnonzero(outside)[-1] + 1] if np.any(outside) else ref[0]
    return float(max(locked, settled) * 1e6), final


# OSCILLATOR FREQUENCY

def frequency_in(edges, start, stop):
    """Mean frequency of the edges inside [start, stop], NaN with fewer than two."""
    edges = _vector(edges, "edges", 0)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        return np.nan
    return (inside.size - 1) / (inside[-1] - inside[0])


def settled_frequency(edges, window):
    """Frequency of a clock still settling, carried to its limit from the last three windows.

    Returns the extrapolated frequency and that of the last window, in Hz.
    """
    edges = _increasing(edges, "edges", 2)
    window = _positive(window, "window")
    ends = edges[-1] - window * np.arange(3, -1, -1)
    if ends[0] < edges[0]:
        raise MeasurementError(
            f"edges span {(edges[-1] - edges[0]) * 1e9:.4g} ns, less than three windows of "
            f"{window * 1e9:.4g} ns")
    counts = np.interp(ends, edges, np.arange(edges.size))
    rates = np.diff(counts) / window
    first, second = np.diff(rates)

    # Window steps shrinking in a geometric series are summed to their limit.
    # The ratio is capped because window noise makes a near-equal pair
    # extrapolate far past the settled value.
    frequency = rates[-1]
    if first * second > 0 and abs(second) < abs(first):
        ratio = min(second / first, MAX_SETTLE_RATIO)
        frequency += second * ratio / (1 - ratio)
    return float(frequency), float(rates[-1])


# BANDS

def choose_band(freq, table, vctrls, mid):
    """Band whose control voltage for freq lies nearest mid, and that voltage.

    table[band] holds the band's frequencies at vctrls. A band with a missing
    point is passed over.
    """
    freq = _positive(freq, "freq")
    vctrls = _vector(vctrls, "vctrls", 2)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != vctrls.size:
        raise MeasurementError(f"table of shape {table.shape} does not match {vctrls.size} control points")
    mid = _scalar(mid, "mid")
    best = None
    for band, curve in enumerate(table):
        order = np.argsort(curve)
        if not np.all(np.isfinite(curve)) or not curve[order[0]] <= freq <= curve[order[-1]]:
            continue
        settled = float(np.interp(freq, curve[order], vctrls[order]))
        if best is None or abs(settled - mid) < abs(best[1] - mid):
            best = (band, settled)
    if best is None:
        raise MeasurementError(f"no band reaches {freq:.6g}")
    return best


def band_margin(table, vctrls, ratios, ref, low, high):
    """Worst over the ratios of the best band's margin to its edges, in percent.

    A band's edges are its frequencies at the control voltages low and high.
    """
    vctrls = _increasing(vctrls, "vctrls", 2)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != vctrls.size or not np.all(np.isfinite(table)):
        raise MeasurementError("tuning table is garbled or has a missing point")
    ratios = list(ratios)
    if not ratios:
        raise MeasurementError("no ratios")
    ref = _positive(ref, "ref")
    bottoms = [np.interp(_scalar(low, "low"), vctrls, curve) for curve in table]
    tops = [np.interp(_scalar(high, "high"), vctrls, curve) for curve in table]
    worst = np.inf
    for ratio in ratios:
        freq = ratio * ref
        best = max(min((freq - bottom) / freq, (top - freq) / freq) for bottom, top in zip(bottoms, tops))
        worst = min(worst, best)
    return float(100 * worst)
