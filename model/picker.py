import numpy as np

from model.measure import MeasurementError, _count, _increasing, _positive, _same_length, _scalar, _vector, crossings

STEP = 0.1                 # one phase step, as a share of the nominal period
CLASS_WINDOW = 0.05        # half a step either side of nominal or stretched
TURN = 10                  # stretched periods from phase 0 back to phase 0
GAP = 1.5                  # a longer period is legal only across a closed gate
RUNT_LOW = 0.2             # share of the supply that starts an excursion
RUNT_HIGH = 0.8            # share of the supply that completes it
SETTLED = 0.1              # within this share of the supply from the rail


# INPUT CHECKS

def _intervals(intervals, name):
    if intervals is None:
        raise MeasurementError(f"{name} is missing")
    result = []
    for item in intervals:
        try:
            start, stop = (float(value) for value in item)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} holds {item!r}, not a (start, stop) pair") from None
        if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
            raise MeasurementError(f"{name} holds an empty or reversed interval {item!r}")
        result.append((start, stop))
    return result


def _wave(t, v, name):
    t = _increasing(t, "t", 2)
    v = _vector(v, name, 2)
    _same_length(t, "t", v, name)
    return t, v


# EDGES AND PULSES

def nominal_period(t, ph0, vdd, start, stop):
    """Mean period of the ring's phase 0 between start and stop."""
    t, ph0 = _wave(t, ph0, "ph0")
    edges = crossings(t, ph0, _positive(vdd, "vdd") / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"ph0 has {edges.size} rising edges in the window, at least 3 needed")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def runts(t, v, vdd):
    """Excursions that leave one rail band and return to it without reaching the other."""
    t, v = _wave(t, v, "v")
    vdd = _positive(vdd, "vdd")
    low = v <= RUNT_LOW * vdd
    high = v >= RUNT_HIGH * vdd
    count = 0
    state = None
    left = False
    for is_low, is_high in zip(low, high):
        if is_low:
            if state == "low" and left:
                count += 1
            state, left = "low", False
        elif is_high:
            if state == "high" and left:
                count += 1
            state, left = "high", False
        else:
            left = True
    return count


def pulses(rises, falls):
    """High and low pulse widths from alternating edges, in time order."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    for first, second in zip(edges, edges[1:]):
        if first[1] == second[1]:
            raise MeasurementError(f"two {'rising' if first[1] else 'falling'} edges in a row at {first[0]:.6g} s")
    return [(second[0] - first[0], bool(first[1])) for first, second in zip(edges, edges[1:])]


# PERIOD CLASSES

def classify(rises, nominal, closed):
    """Sort each output period into nominal, stretched, gated or irregular.

    A period longer than GAP nominal periods is gated when it overlaps an
    interval in which the clock gate was closed, and irregular otherwise.
    """
    rises = _increasing(rises, "rising edges", 2)
    nominal = _positive(nominal, "nominal period")
    closed = _intervals(closed, "closed gate intervals")
    classes = []
    for start, stop in zip(rises, rises[1:]):
        ratio = (stop - start) / nominal
        if abs(ratio - 1) < CLASS_WINDOW:
            classes.append("nominal")
        elif abs(ratio - 1 - STEP) < CLASS_WINDOW:
            classes.append("stretched")
        elif ratio > GAP and any(begin < stop and end > start for begin, end in closed):
            classes.append("gated")
        else:
            classes.append("irregular")
    return classes


def turn_errors(classes):
    """Stretch runs that end away from phase 0.

    A run must hold whole turns. Before a closed gate the last period of the
    turn is swallowed, because the gate masks phase 0, so one short of a whole
    turn is legal there. A run still going at the end of the record is an error.
    """
    errors = 0
    run = 0
    for kind in list(classes) + ["end"]:
        if kind == "stretched":
            run += 1
            continue
        if run:
            whole = run % TURN == 0
            if kind == "gated":
                whole = whole or run % TURN == TURN - 1
            if kind == "end" or not whole:
                errors += 1
        run = 0
    return errors


def stretch_error_pts(rises, classes, nominal):
    """Worst distance of a stretched period from one step, in points of the nominal period."""
    rises = _increasing(rises, "rising edges", 2)
    nominal = _positive(nominal, "nominal period")
    if len(classes) != rises.size - 1:
        raise MeasurementError(f"{len(classes)} classes for {rises.size - 1} periods")
    ratios = np.diff(rises) / nominal
    stretched = [ratio for ratio, kind in zip(ratios, classes) if kind == "stretched"]
    if not stretched:
        raise MeasurementError("no stretched period in the record")
    return float(max(abs(ratio - 1 - STEP) for ratio in stretched) * 100)


def first_stretch(rises, nominal, after):
    """Index of the first period after a time that is longer than nominal by half a step."""
    rises = _increasing(rises, "rising edges", 2)
    nominal = _positive(nominal, "nominal period")
    after = _scalar(after, "start of the search")
    longer = np.flatnonzero((rises[:-1] >= after) & (np.diff(rises) / nominal > 1 + STEP / 2))
    if longer.size == 0:
        raise MeasurementError(f"no stretched period after {after:.6g} s")
    return int(longer[0])


def turn_step_errors(rises, nominal, after, turns):
    """Distance of each period of the first stretch run after a time from one step, in points.

    The run is taken as whole turns from its first period that is longer than
    nominal by half a step, whatever the later periods read as, so a period
    that falls back towards nominal at the end of a turn still counts.
    """
    count = _count(turns, "turns") * TURN
    first = first_stretch(rises, nominal, after)
    ratios = np.diff(rises) / nominal
    if first + count > ratios.size:
        raise MeasurementError(f"the record ends {first + count - ratios.size} periods into the run")
    return (ratios[first:first + count] - 1 - STEP) * 100


def phase_delays(t, earlier, later, vdd, start):
    """Mean time from each rise of one phase after start to the next rise of another."""
    t, earlier = _wave(t, earlier, "earlier phase")
    later = _vector(later, "later phase", 2)
    vdd = _positive(vdd, "vdd")
    start = _scalar(start, "start")
    first = crossings(t, earlier, vdd / 2, "rise")
    second = crossings(t, later, vdd / 2, "rise")
    first = first[first >= start]
    delays = []
    for edge in first:
        following = second[second > edge]
        if following.size:
            delays.append(following[0] - edge)
    if len(delays) < 2:
        raise MeasurementError(f"{len(delays)} phase pairs after {start:.6g} s, at least 2 needed")
    return float(np.mean(delays))


def latency_cycles(rises, classes, requests, nominal):
    """Worst time from a request to the edge that begins a stretch run, in nominal periods.

    Runs with no request before them are left out here and counted by
    unrequested_runs.
    """
    rises = _increasing(rises, "rising edges", 2)
    requests = _increasing(requests, "request edges", 1)
    nominal = _positive(nominal, "nominal period")
    worst = None
    for begin in _run_starts(rises, classes):
        earlier = requests[requests < begin]
        if earlier.size:
            value = (begin - earlier[-1]) / nominal
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasurementError("no requested stretch run in the record")
    return float(worst)


def unrequested_runs(rises, classes, requests):
    """Stretch runs that begin before any request, such as one let through a masked line."""
    rises = _increasing(rises, "rising edges", 2)
    requests = _vector(requests, "request edges", 0)
    first = requests.min() if requests.size else np.inf
    return sum(1 for begin in _run_starts(rises, classes) if begin <= first)


def _run_starts(rises, classes):
    if len(classes) != rises.size - 1:
        raise MeasurementError(f"{len(classes)} classes for {rises.size - 1} periods")
    starts = []
    previous = None
    for index, kind in enumerate(classes):
        if kind == "stretched" and previous != "stretched":
            starts.append(rises[index])
        previous = kind
    return starts


def worst_latency_cycles(rises, classes, captures, nominal):
    """Latency of a request that just misses a capture edge, in nominal periods.

    captures holds the capture phase edges at which the first request flop took
    a request. A request that arrives just after such an edge waits one more
    period, so the worst latency is one period more than the time from the
    capture edge to the edge that begins the stretch run.
    """
    rises = _increasing(rises, "rising edges", 2)
    captures = _increasing(captures, "capture edges", 1)
    nominal = _positive(nominal, "nominal period")
    worst = None
    previous = None
    for index, kind in enumerate(classes):
        if kind == "stretched" and previous != "stretched":
            begin = rises[index]
            earlier = captures[captures < begin]
            if earlier.size == 0:
                raise MeasurementError(f"stretch run at {begin:.6g} s has no capture edge before it")
            value = (begin - earlier[-1]) / nominal + 1
            worst = value if worst is None else max(worst, value)
        previous = kind
    if worst is None:
        raise MeasurementError("no stretch run in the record")
    return float(worst)


def capture_edges(t, phase, first_flop, vdd):
    """Rising edges of the capture phase after which the first request flop output fell."""
    t, phase = _wave(t, phase, "capture phase")
    t, first_flop = _wave(t, first_flop, "first request flop")
    vdd = _positive(vdd, "vdd")
    clock = crossings(t, phase, vdd / 2, "rise")
    result = []
    for moment in crossings(t, first_flop, vdd / 2, "fall"):
        before = clock[clock <= moment]
        if before.size == 0:
            raise MeasurementError(f"request flop edge at {moment:.6g} s has no capture edge before it")
        result.append(before[-1])
    if not result:
        raise MeasurementError("the first request flop never takes a request")
    return np.asarray(result)


# SYNCHRONIZER

def settle_times(t, ph0, node, vdd):
    """Time from each rising ph0 edge to the node settling within SETTLED of the rail it moves to."""
    t, ph0 = _wave(t, ph0, "ph0")
    t, node = _wave(t, node, "synchronizer node")
    vdd = _positive(vdd, "vdd")
    clock = crossings(t, ph0, vdd / 2, "rise")
    times = []
    for edge, level, target in ((crossings(t, node, vdd / 2, "rise"), (1 - SETTLED) * vdd, "rise"),
                                (crossings(t, node, vdd / 2, "fall"), SETTLED * vdd, "fall")):
        settled = crossings(t, node, level, target)
        for moment in edge:
            before = clock[clock <= moment]
            after = settled[settled >= moment]
            if before.size == 0 or after.size == 0:
                raise MeasurementError(f"synchronizer edge at {moment:.6g} s has no ph0 edge before it or no settling after it")
            times.append(after[0] - before[-1])
    if not times:
        raise MeasurementError("the synchronizer node never moves")
    return np.asarray(times)


def phase_tenths(edges, t, ph0, vdd):
    """Tenth of the ph0 cycle, counted from its rising edge, in which each edge falls."""
    t, ph0 = _wave(t, ph0, "ph0")
    clock = crossings(t, ph0, _positive(vdd, "vdd") / 2, "rise")
    tenths = []
    for moment in _vector(edges, "edges", 1):
        index = np.searchsorted(clock, moment) - 1
        if index < 0 or index + 1 >= clock.size:
            raise MeasurementError(f"edge at {moment:.6g} s is outside the ph0 record")
        share = (moment - clock[index]) / (clock[index + 1] - clock[index])
        tenths.append(int(share * 10) % 10)
    return tenths


# ALL FIGURES OF ONE SEGMENT

def figures(t, clk, ph0, request, closed, vdd, start, stop):
    """Period, pulse and turn figures of clk_tile over start to stop.

    closed lists the intervals in which the clock gate input was low. The
    nominal period is the ring's own, from ph0 over the same window.
    """
    t, clk = _wave(t, clk, "clk_tile")
    vdd = _positive(vdd, "vdd")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the window holds no samples")
    tw, cw = t[window], clk[window]
    nominal = nominal_period(t, ph0, vdd, start, stop)
    rises = crossings(tw, cw, vdd / 2, "rise")
    falls = crossings(tw, cw, vdd / 2, "fall")
    if rises.size < 3:
        raise MeasurementError(f"clk_tile has {rises.size} rising edges in the window")
    classes = classify(rises, nominal, closed)
    widths = pulses(rises, falls)
    requests = crossings(t, _vector(request, "stretch_req", 2), vdd / 2, "rise")
    requests = requests[(requests >= start) & (requests <= stop)]
    extra = runts(tw, cw, vdd)
    unrequested = unrequested_runs(rises, classes, requests)
    # A record whose only runs came before any request has no latency to give
    requested = unrequested < len(_run_starts(rises, classes))

    # A gate still closed at the end of the record swallows the last step too
    ending = ["gated"] if any(begin < tw[-1] <= end for begin, end in closed) else []
    return {
        "nominal_s": nominal,
        "rises": rises,
        "classes": classes,
        "stretch_error_pts": stretch_error_pts(rises, classes, nominal),
        "min_pulse_pct": 0.0 if extra else min(width for width, _ in widths) / nominal * 100,
        "irregular": classes.count("irregular") + turn_errors(classes + ending) + extra + unrequested,
        "unrequested": unrequested,
        "runts": extra,
        "stretched": classes.count("stretched"),
        "gated": classes.count("gated"),
        "latency_cycles": latency_cycles(rises, classes, requests, nominal) if requested else None,
        "requests": requests,
        "last_level": float(cw[-1]),
    }
