import numpy as np
import pytest

from model.trip import (TripError, bus_values, crossings, fine_code, first_delays, launch_delays, launch_trip, runs,
                        trip_pct, window_delay, worst_trip)

NOMINAL = 1.8
LEVEL = 0.9


# HELPERS

def ramp(rate_pct_per_ns, late_at_ns, stop_ns=80.0, step_ns=0.01):
    """vtile falling linearly from nominal, late rising through 0.9 V at late_at_ns."""
    time = np.arange(0.0, stop_ns, step_ns) * 1e-9
    vtile = NOMINAL * (1 - rate_pct_per_ns / 100 * time * 1e9)
    late = np.clip((time * 1e9 - late_at_ns) / 0.1 + 0.5, 0.0, 1.0) * 1.8
    return time, vtile, late


def staircase(levels_pct, period_ns, late_step):
    """vtile held for one period at each droop level, late asserted in the period after late_step."""
    time = np.arange(0.0, period_ns * len(levels_pct), 0.005) * 1e-9
    index = np.minimum((time * 1e9 // period_ns).astype(int), len(levels_pct) - 1)
    vtile = NOMINAL * (1 - np.asarray(levels_pct)[index] / 100)
    late = np.where(index > late_step, 1.8, 0.0)
    late[index == late_step + 1] = np.clip((time[index == late_step + 1] * 1e9 - (late_step + 1) * period_ns) / 0.1, 0, 1) * 1.8
    return time, vtile, late


# KNOWN ANSWERS

def test_linear_ramp_gives_droop_at_late_edge():
    time, vtile, late = ramp(0.05, 50.0)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL) == pytest.approx(2.5, abs=0.002)


def test_lag_reads_droop_one_period_earlier():
    time, vtile, late = ramp(0.05, 50.0)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL, lag=2e-9) == pytest.approx(2.4, abs=0.002)


def test_factor_of_two_in_rate_is_seen():
    time, vtile, late = ramp(0.1, 50.0)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL) == pytest.approx(5.0, abs=0.002)


def test_rising_supply_gives_negative_droop():
    time, vtile, late = ramp(-0.05, 50.0)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL) == pytest.approx(-2.5, abs=0.002)


def test_staircase_reads_level_of_launch_period():
    levels = [0.0, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
    time, vtile, late = staircase(levels, 2.5, late_step=4)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL, lag=2.5e-9) == pytest.approx(2.5, abs=1e-6)


def test_start_skips_earlier_assertion():
    time, vtile, late = ramp(0.05, 50.0)
    late = late.copy()
    late[(time > 5e-9) & (time < 10e-9)] = 1.8
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL, start=20e-9) == pytest.approx(2.5, abs=0.002)
    assert trip_pct(time, vtile, late, NOMINAL, LEVEL) == pytest.approx(0.25, abs=0.002)


# WORST OF SEVERAL

def test_worst_trip_in_both_orders():
    assert worst_trip([2.2, 2.9, 2.5], 2.5) == 2.9
    assert worst_trip([2.9, 2.5, 2.2], 2.5) == 2.9
    assert worst_trip([2.0, 2.9], 2.5) == 2.0
    assert worst_trip([2.9, 2.0], 2.5) == 2.0
    assert worst_trip([4.8, 5.3], 5.0) == 5.3
    assert worst_trip([5.3, 4.8], 5.0) == 5.3


# MISSING OR GARBLED INPUT

def test_late_never_asserting_fails():
    time, vtile, late = ramp(0.05, 500.0)
    with pytest.raises(TripError, match="never asserts"):
        trip_pct(time, vtile, late, NOMINAL, LEVEL)


def test_late_high_at_start_fails():
    time, vtile, late = ramp(0.05, 50.0)
    with pytest.raises(TripError, match="already asserted"):
        trip_pct(time, vtile, 1.8 - late, NOMINAL, LEVEL)


@pytest.mark.parametrize("which", ["time", "vtile", "late"])
@pytest.mark.parametrize("broken", [None, [], "1 2 3", "nan", "short", "matrix"])
def test_garbled_vectors_fail(which, broken):
    vectors = dict(zip(["time", "vtile", "late"], ramp(0.05, 50.0)))
    good = vectors[which]
    if broken == "nan":
        broken = good.copy()
        broken[len(good) // 2] = np.nan
    elif broken == "short":
        broken = good[:-10]
    elif broken == "matrix":
        broken = good[:, None]
    vectors[which] = broken
    with pytest.raises(TripError):
        trip_pct(vectors["time"], vectors["vtile"], vectors["late"], NOMINAL, LEVEL)


def test_time_not_increasing_fails():
    time, vtile, late = ramp(0.05, 50.0)
    time = time.copy()
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(TripError, match="increasing"):
        trip_pct(time, vtile, late, NOMINAL, LEVEL)


@pytest.mark.parametrize("nominal, level, start, lag", [
    (0.0, LEVEL, 0.0, 0.0), (None, LEVEL, 0.0, 0.0), ("1.8", LEVEL, 0.0, 0.0),
    (NOMINAL, -0.9, 0.0, 0.0), (NOMINAL, LEVEL, 1.0, 0.0), (NOMINAL, LEVEL, 0.0, -1e-9),
    (NOMINAL, LEVEL, 0.0, 60e-9)])
def test_bad_settings_fail(nominal, level, start, lag):
    time, vtile, late = ramp(0.05, 50.0)
    with pytest.raises(TripError):
        trip_pct(time, vtile, late, nominal, level, start=start, lag=lag)


@pytest.mark.parametrize("trips", [None, [], "2.5", [2.5, float("nan")], [[2.5, 2.6]]])
def test_garbled_trips_fail(trips):
    with pytest.raises(TripError):
        worst_trip(trips, 2.5)


# LINE DELAY

def toggled(edges_ns, delay_ns, stop_ns=40.0, step_ns=0.005):
    """A 0 to 1.8 V signal that toggles at each edge plus delay, with 20 ps linear edges."""
    time = np.arange(0.0, stop_ns, step_ns) * 1e-9
    level = np.zeros_like(time)
    for k, edge in enumerate(edges_ns):
        ramp = np.clip((time * 1e9 - edge - delay_ns) / 0.02 + 0.5, 0.0, 1.0)
        level = level + (ramp if k % 2 == 0 else -ramp)
    return time, 1.8 * level


def clock_edges(period_ns, count, first_ns=1.0):
    return first_ns + period_ns * np.arange(count)


def test_crossings_directions_and_times():
    time, wave = toggled([2.0, 5.0, 9.0], 0.0)
    times, directions = crossings(time, wave, 0.9)
    assert times * 1e9 == pytest.approx([2.0, 5.0, 9.0], abs=1e-4)
    assert list(directions) == [1, -1, 1]


def test_first_delays_longer_than_two_periods():
    clocks = clock_edges(1.25, 20)
    time, out = toggled(clocks, 4.0)
    assert first_delays(clocks * 1e-9, crossings(time, out, 0.9), 30e-9) == pytest.approx(4.0e-9, abs=1e-12)


def test_first_delays_takes_shorter_of_two_edges():
    clocks = clock_edges(2.5, 10)
    edges = [clocks[0] + 3.0, clocks[1] + 2.6] + list(clocks[2:] + 3.0)
    time, out = toggled(edges, 0.0)
    assert first_delays(clocks * 1e-9, crossings(time, out, 0.9), 30e-9) == pytest.approx(2.6e-9, abs=1e-12)
    edges = [clocks[0] + 2.6, clocks[1] + 3.0] + list(clocks[2:] + 3.0)
    time, out = toggled(edges, 0.0)
    assert first_delays(clocks * 1e-9, crossings(time, out, 0.9), 30e-9) == pytest.approx(2.6e-9, abs=1e-12)


def test_first_delays_fails_when_edges_arrive_late():
    clocks = clock_edges(1.25, 20)
    time, out = toggled(clocks, 4.0)
    with pytest.raises(TripError):
        first_delays(clocks * 1e-9, crossings(time, out, 0.9), 5e-9)


def test_window_delay_from_clock_edge():
    clocks = clock_edges(1.25, 20)
    time, launch = toggled(clocks, 0.2)
    _, out = toggled(clocks, 0.7)
    delay = window_delay(clocks * 1e-9, crossings(time, launch, 0.9), crossings(time, out, 0.9), 5e-9, 15e-9, 2.5e-9)
    assert delay == pytest.approx(0.7e-9, abs=1e-12)


def test_window_delay_worst_edge_in_both_orders():
    clocks = clock_edges(1.25, 20)
    time, launch = toggled(clocks, 0.2)
    for first, second in ((0.7, 0.75), (0.75, 0.7)):
        edges = [edge + (first if k % 2 == 0 else second) for k, edge in enumerate(clocks)]
        _, out = toggled(edges, 0.0)
        delay = window_delay(clocks * 1e-9, crossings(time, launch, 0.9), crossings(time, out, 0.9), 5e-9, 15e-9, 2.5e-9)
        assert delay == pytest.approx(0.75e-9, abs=1e-12)


def test_window_delay_fails_without_edges():
    clocks = clock_edges(1.25, 20)
    time, launch = toggled(clocks, 0.2)
    flat = np.zeros_like(time)
    with pytest.raises(TripError):
        window_delay(clocks * 1e-9, crossings(time, launch, 0.9), crossings(time, flat, 0.9), 5e-9, 15e-9, 2.5e-9)


@pytest.mark.parametrize("broken", [None, "1 2", [0.0], "nan"])
def test_crossings_garbled_input_fails(broken):
    time, wave = toggled([2.0, 5.0], 0.0)
    if broken == "nan":
        broken = wave.copy()
        broken[5] = np.nan
    with pytest.raises(TripError):
        crossings(time, broken, 0.9)


# CONTROLLER OUTPUTS

def bus_waves(values, step_ns=1.0):
    """Bits of a bus holding each value for step_ns, least significant first."""
    time = np.arange(0.0, step_ns * len(values), 0.01) * 1e-9
    index = np.minimum((time * 1e9 // step_ns).astype(int), len(values) - 1)
    held = np.asarray(values)[index]
    return time, [1.8 * ((held >> position) & 1) for position in range(3)]


def test_bus_values_read_each_step():
    time, bits = bus_waves([5, 2, 7, 0])
    assert list(bus_values(time, bits, 0.9, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])) == [5, 2, 7, 0]


def test_bus_values_keep_bit_order():
    time, bits = bus_waves([1, 4])
    assert list(bus_values(time, bits, 0.9, [0.5e-9, 1.5e-9])) == [1, 4]
    assert list(bus_values(time, bits[::-1], 0.9, [0.5e-9, 1.5e-9])) == [4, 1]


@pytest.mark.parametrize("broken", ["outside", "no bits", "short bit", "nan"])
def test_bus_values_garbled_input_fails(broken):
    time, bits = bus_waves([5, 2])
    at = [0.5e-9]
    if broken == "outside":
        at = [5e-9]
    elif broken == "no bits":
        bits = []
    elif broken == "short bit":
        bits[1] = bits[1][:-5]
    else:
        bits[0] = bits[0].copy()
        bits[0][3] = np.nan
    with pytest.raises(TripError):
        bus_values(time, bits, 0.9, at)


def test_runs_of_nonzero_values():
    assert runs([0, 1, 1, 0, 2, 2, 2, 1, 0, 0, 1]) == [(1, 1, 2), (2, 4, 6), (1, 7, 7), (1, 10, 10)]
    assert runs([0, 0]) == []
    with pytest.raises(TripError):
        runs([[1, 2]])


# TAP TABLE

def test_launch_delays_by_edge_count():
    clocks = clock_edges(1.25, 20)
    time, node = toggled(clocks, 3.1)
    delays = launch_delays(clocks * 1e-9, crossings(time, node, 0.9), [2, 3])
    assert delays * 1e9 == pytest.approx([3.1, 3.1], abs=1e-4)


def test_launch_delays_after_skip_an_extra_edge():
    clocks = clock_edges(2.5, 10)
    edges = sorted(list(clocks + 0.8) + [2.0])
    time, out = toggled(edges, 0.0)
    passed = clocks[[3, 4]] + 0.6
    delays = launch_delays(clocks * 1e-9, crossings(time, out, 0.9), [3, 4], after=passed * 1e-9)
    assert delays * 1e9 == pytest.approx([0.8, 0.8], abs=1e-4)


def test_launch_delays_fail_without_edges():
    clocks = clock_edges(1.25, 20)
    time, node = toggled(clocks[:3], 0.5)
    with pytest.raises(TripError):
        launch_delays(clocks * 1e-9, crossings(time, node, 0.9), [5])
    with pytest.raises(TripError):
        launch_delays(clocks * 1e-9, crossings(time, node, 0.9), [40])


def test_fine_code_on_the_line_through_two_codes():
    points = ((128, 2.0e-9), (255, 2.254e-9))
    assert fine_code(points, 2.1e-9) == 178
    assert fine_code(points, 2.0e-9) == 128
    assert fine_code(points, 1.9e-9) == 78
    assert fine_code(points, 1.5e-9) == 0
    assert fine_code(points, 2.3e-9) is None


def test_fine_code_through_three_codes():
    points = ((0, 1.8e-9), (128, 2.0e-9), (255, 2.254e-9))
    assert fine_code(points, 1.9e-9) == 64
    assert fine_code(points, 2.1e-9) == 178
    assert fine_code(points, 1.7e-9) == 0


def test_fine_code_refuses_a_falling_line():
    with pytest.raises(TripError):
        fine_code(((128, 2.2e-9), (255, 2.0e-9)), 2.1e-9)
    with pytest.raises(TripError):
        fine_code(((128, 2.0e-9),), 2.1e-9)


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
