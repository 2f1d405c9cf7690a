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
