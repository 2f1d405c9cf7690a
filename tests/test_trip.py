import numpy as np
import pytest

from model.trip import (TripError, counted_delays, crossings, edge_reads, launch_edges, launch_reads, launch_trip,
                        output_delays, worst_trip)

PERIOD_NS = 1.25
STEP_NS = 0.005


# HELPERS

def toggled(edges_ns, delay_ns, stop_ns=40.0):
    """A 0 to 1.8 V signal that toggles at each edge plus delay, with 20 ps linear edges."""
    time = np.arange(0.0, stop_ns, STEP_NS) * 1e-9
    level = np.zeros_like(time)
    for k, edge in enumerate(edges_ns):
        ramp = np.clip((time * 1e9 - edge - delay_ns) / 0.02 + 0.5, 0.0, 1.0)
        level = level + (ramp if k % 2 == 0 else -ramp)
    return time, 1.8 * level


def clock_rises(count, first_ns=1.0):
    return (first_ns + PERIOD_NS * np.arange(count)) * 1e-9


def line(delay_ns, launch_after_ns=0.1, first_ns=1.0, count=12):
    """Clock edges, a launch every two of them and the output, for a line of the given delay."""
    rises = clock_rises(2 * count, first_ns)
    launch_ns = rises[::2] * 1e9
    time, launch = toggled(launch_ns, launch_after_ns)
    _, out = toggled(launch_ns, delay_ns)
    return time, rises, crossings(time, launch, 0.9), crossings(time, out, 0.9)


# EDGES

def test_crossings_directions_and_times():
    time, wave = toggled([2.0, 5.0, 9.0], 0.0)
    times, directions = crossings(time, wave, 0.9)
    assert times * 1e9 == pytest.approx([2.0, 5.0, 9.0], abs=1e-3)
    assert list(directions) == [1, -1, 1]


@pytest.mark.parametrize("broken", [None, [], "1 2 3", "nan", "short", "matrix"])
def test_crossings_garbled_input_fails(broken):
    time, wave = toggled([2.0, 5.0], 0.0)
    if broken == "nan":
        broken = wave.copy()
        broken[100] = np.nan
    elif broken == "short":
        broken = wave[:-3]
    elif broken == "matrix":
        broken = wave[:, None]
    with pytest.raises(TripError):
        crossings(time, broken, 0.9)


def test_launch_edges_take_the_edge_before():
    rises = clock_rises(6)
    launch = (np.array([1.1, 3.6, 6.1]) * 1e-9, np.array([1, -1, 1]))
    edges, directions = launch_edges(rises, launch)
    assert list(edges) == [0, 2, 4]
    assert list(directions) == [1, -1, 1]


def test_launch_edges_drop_a_glitch_and_early_transitions():
    rises = clock_rises(6)
    launch = (np.array([0.5, 1.1, 1.2, 2.35, 3.6]) * 1e-9, np.array([1, -1, 1, 1, -1]))
    edges, directions = launch_edges(rises, launch)
    assert list(edges) == [1, 2]
    assert list(directions) == [1, -1]


# DELAY

def test_output_delays_from_the_clock_edge():
    time, rises, launch, out = line(1.3)
    delays = output_delays(rises, launch, out, first=2, count=3)
    assert delays * 1e9 == pytest.approx([1.3, 1.3, 1.3], abs=2e-3)


def test_output_delays_of_a_line_past_two_periods():
    time, rises, launch, out = line(2.7)
    assert output_delays(rises, launch, out, first=4, count=2) * 1e9 == pytest.approx([2.7, 2.7], abs=2e-3)


def test_output_delays_keep_each_edge_apart():
    # The falling edge is 80 ps slower, and each launch keeps its own.
    rises = clock_rises(24)
    launch_ns = rises[::2] * 1e9
    time, launch = toggled(launch_ns, 0.1)
    out_ns = [edge + (1.2 if k % 2 == 0 else 1.28) for k, edge in enumerate(launch_ns)]
    _, out = toggled(out_ns, 0.0)
    delays = output_delays(rises, crossings(time, launch, 0.9), crossings(time, out, 0.9), first=2, count=4)
    assert delays * 1e9 == pytest.approx([1.2, 1.28, 1.2, 1.28], abs=2e-3)


def test_output_delays_fail_without_the_output():
    time, rises, launch, out = line(1.3)
    with pytest.raises(TripError):
        output_delays(rises, launch, (out[0][:2], out[1][:2]), first=4, count=2)
    with pytest.raises(TripError):
        output_delays(rises, launch, out, first=10, count=5)


def test_counted_delays_of_a_line_longer_than_four_periods():
    time, rises, launch, out = line(5.6)
    assert counted_delays(rises, launch, out, 0.5e-9, 2) * 1e9 == pytest.approx([5.6, 5.6], abs=2e-3)


def test_counted_delays_fail_on_a_direction_mismatch_or_too_few_edges():
    time, rises, launch, out = line(1.3)
    with pytest.raises(TripError):
        counted_delays(rises, launch, (out[0][1:], out[1][1:]), 0.5e-9, 2)
    with pytest.raises(TripError):
        counted_delays(rises, launch, out, 30e-9, 4)


# READINGS

def late_wave(rises, late_edges, decide_ns=0.3, stop_ns=40.0):
    """late rising decide_ns after each clock edge that decides late, held to the next decision."""
    time = np.arange(0.0, stop_ns, STEP_NS) * 1e-9
    late = np.zeros_like(time)
    for k, edge in enumerate(rises):
        span = (time >= edge + decide_ns * 1e-9) & (time < (rises[k + 1] if k + 1 < rises.size else 1) + decide_ns * 1e-9)
        late[span] = 1.8 if k in late_edges else 0.0
    return time, late


def test_edge_reads_take_each_decision_before_the_next_edge():
    rises = clock_rises(8)
    time, late = late_wave(rises, {2, 5})
    reads = edge_reads(time, late, rises, 0.9, 0.05e-9)
    assert list(np.flatnonzero(reads)) == [2, 5]
    assert reads.size == 7


def test_edge_reads_see_a_slow_decision():
    # A decision 1.0 ns after its edge is still read before the next edge.
    rises = clock_rises(8)
    time, late = late_wave(rises, {3}, decide_ns=1.0)
    assert list(np.flatnonzero(edge_reads(time, late, rises, 0.9, 0.05e-9))) == [3]


def test_edge_reads_outside_the_record_fail():
    rises = clock_rises(8)
    time, late = late_wave(rises, {3})
    with pytest.raises(TripError):
        edge_reads(time[:1000], late[:1000], rises, 0.9, 0.05e-9)
    with pytest.raises(TripError):
        edge_reads(time, late, rises, 0.9, 2e-9)


def test_launch_reads_either_reading():
    reads = np.array([False, True, False, False, False, True, False, False])
    assert list(launch_reads(reads, np.array([0, 2, 4]))) == [True, False, True]
    assert list(launch_reads(reads, np.array([1, 3]))) == [False, True]


@pytest.mark.parametrize("edges", [np.array([6]), np.array([-1]), np.array([], dtype=int), np.array([1.0])])
def test_launch_reads_without_both_readings_fail(edges):
    with pytest.raises(TripError):
        launch_reads(np.zeros(8, dtype=bool), edges)


# TRIP FROM LAUNCH READINGS

def test_launch_trip_takes_first_late_launch():
    levels = [1.5, 1.6, 1.7, 1.8, 1.9]
    assert launch_trip(levels, np.array([False, False, True, False, True])) == pytest.approx(1.7)
    assert launch_trip(levels, np.array([False, False, False, False, True])) == pytest.approx(1.9)


@pytest.mark.parametrize("reads", [[True, False, True], [False, False, False], [False, True], "late", None])
def test_launch_trip_bad_readings_fail(reads):
    if isinstance(reads, list):
        reads = np.array(reads)
    with pytest.raises(TripError):
        launch_trip([1.5, 1.6, 1.7], reads)


def test_launch_trip_needs_both_first_launches_early():
    levels = [1.5, 1.5, 1.6, 1.7]
    assert launch_trip(levels, np.array([False, False, False, True]), first=2) == pytest.approx(1.7)
    with pytest.raises(TripError):
        launch_trip(levels, np.array([False, True, False, True]), first=2)


def test_trip_from_a_ramp_of_launches():
    # The droop rises 0.1 points a launch from 2%, and the line turns late at 2.5%.
    levels = 2.0 + 0.1 * np.arange(10)
    assert launch_trip(levels, levels >= 2.45, first=2) == pytest.approx(2.5)
    assert launch_trip(levels, levels >= 2.25, first=2) == pytest.approx(2.3)


# WORST OF SEVERAL

def test_worst_trip_in_both_orders():
    assert worst_trip([2.2, 2.9, 2.5], 2.5) == 2.9
    assert worst_trip([2.9, 2.5, 2.2], 2.5) == 2.9
    assert worst_trip([2.0, 2.9], 2.5) == 2.0
    assert worst_trip([2.9, 2.0], 2.5) == 2.0
    assert worst_trip([4.8, 5.3], 5.0) == 5.3
    assert worst_trip([5.3, 4.8], 5.0) == 5.3


@pytest.mark.parametrize("trips", [None, [], "2.5", [2.5, float("nan")], [[2.5, 2.6]]])
def test_garbled_trips_fail(trips):
    with pytest.raises(TripError):
        worst_trip(trips, 2.5)


def test_counted_delays_skip_a_narrow_output_pulse():
    time, rises, launch, out = line(5.6)
    times = np.concatenate([[0.8e-9, 0.9e-9], out[0]])
    directions = np.concatenate([[1, -1], out[1]])
    assert counted_delays(rises, launch, (times, directions), 0.5e-9, 2, glitch=1.25e-9) * 1e9 == pytest.approx(
        [5.6, 5.6], abs=2e-3)
    # Without the filter the pulse is taken for the first two launches.
    assert counted_delays(rises, launch, (times, directions), 0.5e-9, 2)[0] < 0
