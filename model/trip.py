import numpy as np


class TripError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, size=2):
    if values is None:
        raise TripError(f"{name} is missing")
    if isinstance(values, (str, bytes)) or np.iscomplexobj(values):
        raise TripError(f"{name} is not a real vector")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TripError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1 or array.size < size:
        raise TripError(f"{name} must be a vector of {size} or more points, not shape {array.shape}")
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


def _edges(edges, name):
    if edges is None or len(edges) != 2:
        raise TripError(f"{name} must be a pair of times and directions")
    times = _vector(edges[0], f"{name} times", size=0)
    directions = np.asarray(edges[1])
    if directions.shape != times.shape or not np.all(np.isin(directions, (-1, 1))):
        raise TripError(f"{name} needs one direction of +1 or -1 for each time")
    if np.any(np.diff(times) <= 0):
        raise TripError(f"{name} times are not increasing")
    return times, directions


# EDGES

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


def launch_edges(clock_rises, launch):
    """Index of the clock edge behind each launch transition, with the transition's direction.

    A launch follows its clock edge by less than a period, so it belongs to
    the last clock edge before it. Transitions before the first edge are left
    out, and a glitch of two transitions behind one edge (a flop leaving an
    undefined state) counts as no launch.
    """
    clock_rises = _vector(clock_rises, "clock edges", size=1)
    times, directions = _edges(launch, "launch")
    index = np.searchsorted(clock_rises, times) - 1
    keep = index >= 0
    index, directions = index[keep], directions[keep]
    edges, first, count = np.unique(index, return_index=True, return_counts=True)
    odd = count % 2 == 1
    return edges[odd], directions[(first + count - 1)[odd]]


# DELAY

def output_delays(clock_rises, launch, out, first=0, count=None):
    """Delay from each launch's clock edge to the output edge of the same direction that follows it.

    The launches taken are those from index first on, count of them. Each
    is matched with the first output edge of its direction after its clock
    edge, which holds while the delay stays under two launches of that
    direction (four periods).
    """
    clock_rises = _vector(clock_rises, "clock edges", size=1)
    edges, directions = launch_edges(clock_rises, launch)
    out_times, out_directions = _edges(out, "output")
    stop = edges.size if count is None else first + count
    if first < 0 or stop > edges.size or stop <= first:
        raise TripError(f"launches {first} to {stop - 1} asked for, {edges.size} found")
    delays = []
    for edge, direction in zip(edges[first:stop], directions[first:stop]):
        start = clock_rises[edge]
        following = out_times[(out_times > start) & (out_directions == direction)]
        if following.size == 0:
            raise TripError(f"no output edge follows the launch at {start:.4g} s")
        delays.append(following[0] - start)
    return np.asarray(delays)


def counted_delays(clock_rises, launch, out, start, count, glitch=0.0):
    """Delay of each of the first count launches after start, paired with the output edges by count.

    For a line that was still when start was reached, the k-th output edge
    after start belongs to the k-th launch, however long the line is. A pulse
    at the output narrower than glitch, from a launch flop leaving an
    undefined state, counts as no edge.
    """
    clock_rises = _vector(clock_rises, "clock edges", size=1)
    edges, directions = launch_edges(clock_rises, launch)
    out_times, out_directions = _edges(out, "output")
    narrow = np.flatnonzero(np.diff(out_times) < glitch)
    drop = np.zeros(out_times.size, dtype=bool)
    for index in narrow:
        if not drop[index]:
            drop[index] = drop[index + 1] = True
    out_times, out_directions = out_times[~drop], out_directions[~drop]
    after = clock_rises[edges] > start
    edges, directions = edges[after][:count], directions[after][:count]
    later = out_times > start
    out_times, out_directions = out_times[later][:count], out_directions[later][:count]
    if edges.size < count or out_times.size < count:
        raise TripError(f"{count} launches and output edges after {start:.4g} s asked for, "
                        f"{edges.size} and {out_times.size} found")
    if np.any(directions != out_directions):
        raise TripError("an output edge does not match the direction of its launch")
    return out_times - clock_rises[edges]


# READINGS

def edge_reads(time, late, clock_rises, level, guard):
    """The sense amplifier's decision on each clock edge, true where late.

    The decision on edge k is held to edge k + 1 and is read guard seconds
    before it, since near the trip it can come most of a period after its
    own edge. The last edge has no reading.
    """
    time = _vector(time, "time")
    late = _vector(late, "late")
    clock_rises = _vector(clock_rises, "clock edges")
    if time.size != late.size:
        raise TripError(f"time has {time.size} points but late has {late.size}")
    level = _positive(level, "level")
    guard = _positive(guard, "guard")
    at = clock_rises[1:] - guard
    if np.any(np.diff(clock_rises) <= guard) or at[0] < time[0] or at[-1] > time[-1]:
        raise TripError("the readings lie outside the record or overlap their clock edges")
    return np.interp(at, time, late) > level


def launch_reads(reads, edges):
    """Whether each launch reads late: either of the readings one and two clock edges after it."""
    reads = np.asarray(reads)
    if reads.ndim != 1 or reads.dtype != bool:
        raise TripError("reads must be a vector of true or false")
    edges = np.asarray(edges)
    if edges.ndim != 1 or edges.size == 0 or not np.issubdtype(edges.dtype, np.integer):
        raise TripError("edges must be a vector of clock edge indices")
    if np.any(edges < 0) or np.any(edges + 2 >= reads.size):
        raise TripError("a launch has no second reading in the record")
    return reads[edges + 1] | reads[edges + 2]


# TRIP POINT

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
