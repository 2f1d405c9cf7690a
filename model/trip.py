import numpy as np


class TripError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name):
    if values is None:
        raise TripError(f"{name} is missing")
    if isinstance(values, (str, bytes)) or np.iscomplexobj(values):
        raise TripError(f"{name} is not a real vector")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TripError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1 or array.size < 2:
        raise TripError(f"{name} must be a vector of two or more points, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise TripError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    if value is None or isinstance(value, (str, bytes)) or np.ndim(value) != 0:
        raise TripError(f"{name} must be a number")
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise TripError(f"{name} must be positive, not {value}")
    return value


# EDGES AND LINE DELAY

def crossings(time, wave, level):
    """Times at which wave crosses level, interpolated, and their directions (+1 rising, -1 falling)."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if time.size != wave.size:
        raise TripError(f"time has {time.size} points but wave has {wave.size}")
    if np.any(np.diff(time) <= 0):
        raise TripError("time is not strictly increasing")
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def first_delays(clock_rises, out, before):
    """Shorter delay of the first two launches, each from its clock edge to its line output edge.

    Edges keep their order along a line, so the k-th output edge after the
    first clock edge belongs to the k-th launch whatever the delay.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    out_times = np.asarray(out[0], dtype=float)
    if clock_rises.size < 2:
        raise TripError("fewer than two clock edges")
    arrivals = out_times[out_times > clock_rises[0]][:2]
    if arrivals.size < 2 or arrivals[1] > before:
        raise TripError("the first two launches did not reach the output before the codes changed")
    return float(np.min(arrivals - clock_rises[:2]))


def window_delay(clock_rises, launch, out, start, stop, longest):
    """Longest delay from a clock edge to the line output edge it launched, for output edges in a window.

    Each output edge is matched with the last launch edge of the same
    direction no more than longest before it, which is exact for delays
    shorter than two periods.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    launch_times, launch_directions = (np.asarray(part) for part in launch)
    out_times, out_directions = (np.asarray(part) for part in out)
    delays = []
    for when, direction in zip(out_times, out_directions):
        if not start <= when <= stop:
            continue
        earlier = np.flatnonzero((launch_times < when) & (launch_directions == direction))
        if earlier.size == 0 or when - launch_times[earlier[-1]] > longest:
            continue
        edges = np.flatnonzero(clock_rises < launch_times[earlier[-1]])
        if edges.size == 0:
            continue
        delays.append(when - clock_rises[edges[-1]])
    if not delays:
        raise TripError(f"no output edge between {start:.4g} and {stop:.4g} s matches a launch")
    return float(max(delays))


# TRIP POINT

def trip_pct(time, vtile, late, nominal, level, start=0.0, lag=0.0):
    """Droop of vtile, in percent of nominal, at which late first asserts after start.

    The edge that the sense amplifier reads late was launched one clock period
    before late rises, so the bench passes that period as lag and the droop is
    read at the rise of late minus lag.
    """
    time = _vector(time, "time")
    vtile = _vector(vtile, "vtile")
    late = _vector(late, "late")
    if not (time.size == vtile.size == late.size):
        raise TripError(f"time, vtile and late have {time.size}, {vtile.size} and {late.size} points")
    if np.any(np.diff(time) <= 0):
        raise TripError("time is not strictly increasing")
    nominal = _positive(nominal, "nominal")
    level = _positive(level, "level")
    if lag is None or np.ndim(lag) != 0 or not np.isfinite(float(lag)) or float(lag) < 0:
        raise TripError("lag must be a number of zero or more")
    if start is None or np.ndim(start) != 0 or not time[0] <= float(start) < time[-1]:
        raise TripError(f"start {start} lies outside the record")

    inside = time >= start
    first = int(np.argmax(inside))
    if late[first] >= level:
        raise TripError("late is already asserted where the ramp starts")
    high = np.flatnonzero(late[first:] >= level)
    if high.size == 0:
        raise TripError("late never asserts during the ramp")
    index = first + int(high[0])
    fraction = (level - late[index - 1]) / (late[index] - late[index - 1])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    launch = crossing - float(lag)
    if launch < time[0]:
        raise TripError("the launch of the edge read late lies before the record")
    return 100.0 * (1.0 - float(np.interp(launch, time, vtile)) / nominal)


def worst_trip(trips, setting):
    """The trip point farthest from the threshold setting, both in percent."""
    if trips is None or isinstance(trips, (str, bytes)):
        raise TripError("trips is missing or not a list of numbers")
    try:
        values = np.asarray(list(trips), dtype=float)
    except (TypeError, ValueError) as error:
        raise TripError(f"trips is not numeric ({error})") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise TripError("trips must hold one or more finite numbers")
    setting = _positive(setting, "setting")
    return float(values[int(np.argmax(np.abs(values - setting)))])


# DIGITAL OUTPUTS OF THE CONTROLLER

def bus_values(time, bits, level, at):
    """Integer value of a bus at each time in at, from its bit waveforms given least significant first."""
    time = _vector(time, "time")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.ndim != 1 or not np.all(np.isfinite(at)) or np.any(at < time[0]) or np.any(at > time[-1]):
        raise TripError("bus sample times lie outside the record")
    level = _positive(level, "level")
    if bits is None or isinstance(bits, (str, bytes)) or len(bits) == 0:
        raise TripError("the bus has no bits")
    value = np.zeros(at.size, dtype=int)
    for position, wave in enumerate(bits):
        wave = _vector(wave, f"bit {position}")
        if wave.size != time.size:
            raise TripError(f"bit {position} has {wave.size} points but time has {time.size}")
        value += (np.interp(at, time, wave) > level).astype(int) << position
    return value


def runs(values):
    """Runs of equal non-zero values as (value, first index, last index), in order."""
    values = np.asarray(values)
    if values.ndim != 1:
        raise TripError("runs need a vector")
    found = []
    start = 0
    for index in range(1, values.size + 1):
        if index == values.size or values[index] != values[start]:
            if values[start] != 0:
                found.append((int(values[start]), start, index - 1))
            start = index
    return found


# TAP TABLE

def launch_delays(clock_rises, node, launches, after=None):
    """Delay from each listed launch's clock edge to the node's edge that the launch made.

    A line node toggles once for each launch and in order, so its k-th edge
    after the first clock edge belongs to launch k. With after, the edge taken
    is instead the first edge of the node past after[k], which serves for an
    output whose tap select can add an edge of its own when the length changes.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    node_times = np.asarray(node[0], dtype=float)
    delays = []
    for number, launch in enumerate(launches):
        if not 0 <= launch < clock_rises.size:
            raise TripError(f"launch {launch} has no clock edge")
        if after is None:
            edges = node_times[node_times > clock_rises[0]]
            if launch >= edges.size:
                raise TripError(f"the node has no edge for launch {launch}")
            delays.append(edges[launch] - clock_rises[launch])
        else:
            edges = node_times[node_times > after[number]]
            if edges.size == 0:
                raise TripError(f"the node has no edge after launch {launch} passed the tap")
            delays.append(edges[0] - clock_rises[launch])
    return np.asarray(delays)


def fine_code(points, target, top=255):
    """Lowest fine code whose delay reaches target, on straight lines through (code, delay) points.

    None when even the top code falls short of target. Below the first point
    the first line is extended, and codes below zero are returned as zero.
    """
    if points is None or len(points) < 2:
        raise TripError("two or more (code, delay) points are needed")
    codes = np.asarray([point[0] for point in points], dtype=float)
    delays = np.asarray([point[1] for point in points], dtype=float)
    for value in list(delays) + [target]:
        _positive(value, "delay")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(delays) <= 0):
        raise TripError("the fine code does not add delay at every point")
    last = len(codes) - 1
    slope = (delays[last] - delays[last - 1]) / (codes[last] - codes[last - 1])
    if delays[last] + slope * (top - codes[last]) < target:
        return None
    piece = int(np.clip(np.searchsorted(delays, target) - 1, 0, last - 1))
    slope = (delays[piece + 1] - delays[piece]) / (codes[piece + 1] - codes[piece])
    code = int(np.ceil(codes[piece] + (target - delays[piece]) / slope - 1e-9))
    return min(max(code, 0), top)


# TRIP FROM LAUNCH READINGS

def launch_trip(levels, reads, first=1):
    """Droop of the first launch read late, from the droop of each launch and its reading in order.

    levels are in percent of nominal, reads are true where the sense amplifier
    read the launch late. The first launches, as many as first, must read
    early, or the trip may lie below the start of the ramp.
    """
    levels = _vector(levels, "levels")
    if reads is None or isinstance(reads, (str, bytes)):
        raise TripError("reads is missing")
    reads = np.asarray(reads)
    if reads.shape != levels.shape or reads.dtype != bool:
        raise TripError("reads must be one true or false for each level")
    if reads.size <= first or np.any(reads[:first]):
        raise TripError("a launch at the start of the ramp already reads late")
    late = np.flatnonzero(reads)
    if late.size == 0:
        raise TripError("no launch of the ramp reads late")
    return float(levels[late[0]])
