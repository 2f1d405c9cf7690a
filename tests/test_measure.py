from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    LockNotReached,
    MeasurementError,
    NotSettled,
    count_errors,
    crossings,
    lock_time_us,
    period_pp_ps,
    periods,
    phase_errors,
    power_mw,
    settle_time_us,
    sign_errors,
    spur_dbc,
    tie,
)

F_REF = 50e6
F_OUT = 800e6
CASES = Path(__file__).parent / "cases"


# HELPERS

def uneven_grid(t_stop, step, seed=1):
    # Uneven steps, half to one and a half of nominal
    rng = np.random.default_rng(seed)
    count = int(t_stop / step * 1.2) + 2
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.5, count))])
    return t[t <= t_stop]


def modulated_clock(f_out, amplitude, f_mod, t_stop, steps_per_cycle=100):
    """Sine clock between 0 and 1.8 V whose rising edges at 0.9 V are late by amplitude*sin(2*pi*f_mod*t)."""
    t = uneven_grid(t_stop, 1 / (f_out * steps_per_cycle))
    delay = amplitude * np.sin(2 * np.pi * f_mod * t)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * f_out * (t - delay))


def garbled_vectors(good):
    """Copies of a good vector, each broken in one way."""
    with_nan = good.copy()
    with_nan[len(good) // 2] = np.nan
    with_inf = good.copy()
    with_inf[1] = np.inf
    return [None, [], with_nan, with_inf, good[:, None], "1.0 2.0"]


def broken_times(good):
    """Copies of a good time vector, each not strictly increasing."""
    repeated = good.copy()
    repeated[3] = repeated[2]
    swapped = good.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    return [repeated, swapped, good[::-1]]


# CROSSINGS

def test_crossings_piecewise_linear():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(crossings(t, v, 0.75), [0.75, 2.75])


def test_crossings_sine_clock_on_uneven_grid():
    t, v = modulated_clock(F_OUT, 0.0, F_REF, 20e-9)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    assert np.allclose(rises, np.arange(1, 16) / F_OUT, rtol=0, atol=0.05e-12)
    assert np.allclose(falls, (np.arange(16) + 0.5) / F_OUT, rtol=0, atol=0.05e-12)


def test_crossings_uneven_duty_separates_rise_and_fall():
    # 2 ns clock, high for 0.6 ns, with 100 ps edges
    corners = [0.0]
    for start in np.arange(5) * 2e-9:
        corners += [start + 0.95e-9, start + 1.05e-9, start + 1.55e-9, start + 1.65e-9]
    levels = np.tile([0.0, 1.8, 1.8, 0.0], 5)
    t = uneven_grid(10e-9, 20e-12)
    v = np.interp(t, corners, np.concatenate([[0.0], levels]))
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    assert np.allclose(rises, np.arange(5) * 2e-9 + 1.0e-9, rtol=0, atol=1e-16)
    assert np.allclose(falls, np.arange(5) * 2e-9 + 1.6e-9, rtol=0, atol=1e-16)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0, 0.9])
    assert np.allclose(crossings(t, v, 0.9, "rise"), [1.0, 5.0])
    assert np.allclose(crossings(t, v, 0.9, "fall"), [3.0])


def test_crossings_flat_signal_has_none():
    t = np.linspace(0, 1e-9, 11)
    assert crossings(t, np.full(11, 1.8), 0.9).size == 0


def test_crossings_rejects_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    v = np.sin(2 * np.pi * 2e9 * t)
    for bad in garbled_vectors(v):
        with pytest.raises(MeasurementError):
            crossings(t, bad, 0.0)
    for bad in garbled_vectors(t) + broken_times(t):
        with pytest.raises(MeasurementError):
            crossings(bad, v, 0.0)
    with pytest.raises(MeasurementError):
        crossings(t, v[:-1], 0.0)
    with pytest.raises(MeasurementError):
        crossings(t, v, np.nan)
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.0, "rising")


# PERIODS AND TIE

def test_periods_known_edges():
    assert np.allclose(periods([0.0, 1e-9, 3e-9, 6e-9]), [1e-9, 2e-9, 3e-9])


def test_periods_rejects_garbled_input():
    for bad in garbled_vectors(np.arange(6) * 1e-9) + broken_times(np.arange(6) * 1e-9) + [[1e-9]]:
        with pytest.raises(MeasurementError):
            periods(bad)


def test_period_pp_alternating():
    edges = np.concatenate([[0.0], np.cumsum(np.tile([1.25e-9, 1.27e-9], 10))])
    assert period_pp_ps(edges) == pytest.approx(20.0, abs=1e-6)


def test_period_pp_worst_in_either_order():
    early = np.concatenate([[0.0], np.cumsum([1.30e-9, 1.25e-9, 1.25e-9, 1.24e-9])])
    late = np.concatenate([[0.0], np.cumsum([1.25e-9, 1.21e-9, 1.25e-9, 1.33e-9])])
    assert period_pp_ps(early) == pytest.approx(60.0, abs=1e-6)
    assert period_pp_ps(late) == pytest.approx(120.0, abs=1e-6)


def test_period_pp_needs_three_edges():
    with pytest.raises(MeasurementError):
        period_pp_ps([0.0, 1.25e-9])
    for bad in garbled_vectors(np.arange(6) * 1e-9) + broken_times(np.arange(6) * 1e-9):
        with pytest.raises(MeasurementError):
            period_pp_ps(bad)


def test_tie_removes_offset_and_rate():
    # The offsets sum to zero and are orthogonal to the index, so the fitted line
    # leaves them unchanged.
    offsets = np.array([0.0, 2e-12, -2e-12, -2e-12, 2e-12, 0.0])
    edges = 3.1e-6 + np.arange(6) * 1.2501e-9 + offsets
    assert np.allclose(tie(edges), offsets, rtol=0, atol=1e-18)
    assert np.allclose(tie(3.1e-6 + np.arange(40) * 1.25e-9), 0.0, rtol=0, atol=1e-18)


def test_tie_late_edge_is_positive():
    edges = np.arange(101) * 1.25e-9
    edges[50] += 1e-12
    error = tie(edges)
    assert error[50] == pytest.approx(1e-12 * (1 - 1 / 101), rel=1e-3)
    assert np.argmax(error) == 50


def test_tie_rejects_garbled_input():
    for bad in garbled_vectors(np.arange(6) * 1e-9) + broken_times(np.arange(6) * 1e-9) + [[0.0, 1e-9]]:
        with pytest.raises(MeasurementError):
            tie(bad)


# SPUR

def expected_spur_dbc(f_out, amplitude):
    return 20 * np.log10(np.pi * f_out * amplitude)


@pytest.mark.parametrize("amplitude", [0.5e-12, 2e-12])
def test_spur_sine_clock_800mhz(amplitude):
    # 4.6 reference periods, so the window must be cut to a whole number
    t, v = modulated_clock(F_OUT, amplitude, F_REF, 92e-9)
    edges = crossings(t, v, 0.9, "rise")
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(F_OUT, amplitude), abs=0.1)


@pytest.mark.parametrize("f_out", [400e6, 425e6])
def test_spur_scales_with_output_frequency(f_out):
    t, v = modulated_clock(f_out, 2e-12, F_REF, 200e-9)
    edges = crossings(t, v, 0.9, "rise")
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(f_out, 2e-12), abs=0.1)


def test_spur_rejects_harmonics():
    for f_mod in [2 * F_REF, 3 * F_REF]:
        t, v = modulated_clock(F_OUT, 2e-12, f_mod, 92e-9)
        assert spur_dbc(crossings(t, v, 0.9, "rise"), F_REF) < -100


def test_spur_separates_half_reference():
    # Half the reference frequency leaks only through the fitted line
    t, v = modulated_clock(F_OUT, 2e-12, F_REF / 2, 170e-9)
    edges = crossings(t, v, 0.9, "rise")
    assert spur_dbc(edges, F_REF / 2) == pytest.approx(expected_spur_dbc(F_OUT, 2e-12), abs=0.1)
    assert spur_dbc(edges, F_REF) < expected_spur_dbc(F_OUT, 2e-12) - 30


def test_spur_ignores_frequency_offset_and_start_time():
    edges = 1.234e-6 + np.arange(400) * 1.2502e-9
    edges += 1e-12 * np.cos(2 * np.pi * F_REF * edges + 0.3)
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(1 / 1.2502e-9, 1e-12), abs=0.1)


def test_spur_clean_clock_is_clipped():
    assert spur_dbc(np.arange(321) / F_OUT, F_REF) == -200.0


def test_spur_needs_two_periods():
    with pytest.raises(MeasurementError):
        spur_dbc(np.arange(31) / F_OUT, F_REF)
    assert spur_dbc(np.arange(33) / F_OUT, F_REF) == -200.0


def test_spur_rejects_garbled_input():
    edges = np.arange(321) / F_OUT
    for bad in garbled_vectors(edges) + broken_times(edges):
        with pytest.raises(MeasurementError):
            spur_dbc(bad, F_REF)
    for bad in [0.0, -F_REF, np.nan, None, F_OUT]:
        with pytest.raises(MeasurementError):
            spur_dbc(edges, bad)


# LOCK TIME

def lock_record(rises_and_falls, t_stop=3e-6):
    """Lock signal between 0 and 1.8 V with 1 ns ramps centred on the given times."""
    t = uneven_grid(t_stop, 0.2e-9)
    v = np.zeros_like(t)
    level = 0.0
    for time in sorted(rises_and_falls):
        level = 1.8 - level
        ramp = np.clip((t - time) / 1e-9 + 0.5, 0, 1)
        v = np.where(t >= time - 0.5e-9, (1.8 - level) + (2 * level - 1.8) * ramp, v)
    return t, v


def test_lock_time_single_rise():
    t, v = lock_record([1.2e-6])
    assert lock_time_us(t, v, 1.8) == pytest.approx(1.2, abs=1e-4)


def test_lock_time_takes_last_rise():
    t, v = lock_record([0.4e-6, 0.9e-6, 1.6e-6])
    assert lock_time_us(t, v, 1.8) == pytest.approx(1.6, abs=1e-4)
    t, v = lock_record([1.1e-6, 1.3e-6, 1.35e-6])
    assert lock_time_us(t, v, 1.8) == pytest.approx(1.35, abs=1e-4)


def test_lock_time_uses_half_supply():
    t = np.linspace(0, 3e-6, 3001)
    v = np.clip((t - 1e-6) / 1e-6, 0, 1) * 1.8
    assert lock_time_us(t, v, 1.8) == pytest.approx(1.5, abs=1e-6)
    assert lock_time_us(t, v, 1.2) == pytest.approx(4 / 3, abs=1e-6)


def test_lock_not_reached():
    for events in ([], [0.5e-6, 2.5e-6], [0.5e-6, 1.0e-6, 1.5e-6, 2.99e-6]):
        t, v = lock_record(events)
        with pytest.raises(LockNotReached):
            lock_time_us(t, v, 1.8)
    t, v = lock_record([1.2e-6])
    with pytest.raises(LockNotReached):
        lock_time_us(t, v, 3.8)


def test_lock_high_throughout_is_rejected():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        lock_time_us(t, np.full(101, 1.8), 1.8)


def test_lock_time_rejects_garbled_input():
    t, v = lock_record([1.2e-6])
    for bad in garbled_vectors(v) + [v[:-1]]:
        with pytest.raises(MeasurementError):
            lock_time_us(t, bad, 1.8)
    for bad in garbled_vectors(t) + broken_times(t):
        with pytest.raises(MeasurementError):
            lock_time_us(bad, v, 1.8)
    for bad in [0.0, -1.8, np.nan, None]:
        with pytest.raises(MeasurementError):
            lock_time_us(t, v, bad)


# SETTLING

def test_settle_time_after_last_excursion():
    target = 1.25e-9
    deviation = np.array([0.5, -0.3, 0.05, 0.15, -0.05, 0.02, 0.01, -0.01, 0.0, 0.0]) * 1e-2
    period_values = target * (1 + deviation)
    times = 1e-6 + np.cumsum(period_values)
    assert settle_time_us(times, period_values, target, 1e-3, 1e-6) == pytest.approx(
        (times[3] - 1e-6) * 1e6, rel=1e-9)
    assert settle_time_us(times, period_values, target, 2.5e-3, 1e-6) == pytest.approx(
        (times[1] - 1e-6) * 1e6, rel=1e-9)
    assert settle_time_us(times, period_values, target, 1e-2, 1e-6) == 0.0


def test_settle_tolerance_is_relative():
    target = 2.5e-9
    period_values = target * (1 + np.array([0.5, 0.07, -0.07, 0.02, 0.0]) * 1e-2)
    times = np.cumsum(period_values)
    assert settle_time_us(times, period_values, target, 1e-3, 0.0) == pytest.approx(
        times[0] * 1e6, rel=1e-9)


def test_settle_time_ignores_periods_before_start():
    target = 1.25e-9
    period_values = target * np.array([1.5, 1.0, 1.0, 1.2, 1.0, 1.0])
    times = np.cumsum(period_values)
    assert settle_time_us(times, period_values, target, 1e-3, times[2]) == pytest.approx(
        (times[3] - times[2]) * 1e6, rel=1e-9)
    assert settle_time_us(times, period_values, target, 1e-3, 0.0) == pytest.approx(
        times[3] * 1e6, rel=1e-9)


def test_settle_time_not_settled():
    target = 1.25e-9
    period_values = target * np.array([1.0, 1.0, 1.0, 1.0, 1.002])
    times = np.cumsum(period_values)
    with pytest.raises(NotSettled):
        settle_time_us(times, period_values, target, 1e-3, 0.0)


def test_settle_time_rejects_garbled_input():
    target = 1.25e-9
    period_values = np.full(8, target)
    times = np.cumsum(period_values)
    for bad in garbled_vectors(period_values) + [period_values[:-1], -period_values]:
        with pytest.raises(MeasurementError):
            settle_time_us(times, bad, target, 1e-3, 0.0)
    for bad in garbled_vectors(times) + broken_times(times):
        with pytest.raises(MeasurementError):
            settle_time_us(bad, period_values, target, 1e-3, 0.0)
    with pytest.raises(MeasurementError):
        settle_time_us(times, period_values, target, 1e-3, times[-1] + 1e-9)
    with pytest.raises(MeasurementError):
        settle_time_us(times, period_values, 0.0, 1e-3, 0.0)
    with pytest.raises(MeasurementError):
        settle_time_us(times, period_values, target, -1e-3, 0.0)


# POWER

def current_step(first, second, t_stop=1e-6):
    t = uneven_grid(t_stop, 1e-9)
    t = np.append(t[t < t_stop], t_stop)
    ramp = np.clip((t - t_stop / 2) / 1e-10 + 0.5, 0, 1)
    return t, first + (second - first) * ramp


def test_power_step_in_both_orders():
    t, i = current_step(-1e-3, -3e-3)
    assert power_mw(t, i, 1.8, 0.0, 1e-6) == pytest.approx(3.6, abs=2e-3)
    t, i = current_step(-3e-3, -1e-3)
    assert power_mw(t, i, 1.8, 0.0, 1e-6) == pytest.approx(3.6, abs=2e-3)


def test_power_sub_window_interpolates_ends():
    t, i = current_step(-1e-3, -3e-3)
    assert power_mw(t, i, 1.8, 0.1e-6, 0.35e-6) == pytest.approx(1.8, rel=1e-9)
    assert power_mw(t, i, 1.8, 0.65e-6, 0.9e-6) == pytest.approx(5.4, rel=1e-9)


def test_power_linear_current_is_exact():
    t = uneven_grid(1e-6, 3e-9)
    i = -2e-3 * t / t[-1]
    assert power_mw(t, i, 1.8, t[0], t[-1]) == pytest.approx(1.8, rel=1e-9)


def test_power_voltage_array():
    t, v = current_step(1.0, 2.0)
    assert power_mw(t, np.full(t.size, -2e-3), v, 0.0, 1e-6) == pytest.approx(3.0, abs=2e-3)


def test_power_absorbing_source_is_negative():
    t, i = current_step(1e-3, 3e-3)
    assert power_mw(t, i, 1.8, 0.0, 1e-6) == pytest.approx(-3.6, abs=2e-3)


def test_power_rejects_garbled_input():
    t, i = current_step(-1e-3, -3e-3)
    for bad in garbled_vectors(i) + [i[:-1]]:
        with pytest.raises(MeasurementError):
            power_mw(t, bad, 1.8, 0.0, 1e-6)
    for bad in garbled_vectors(t) + broken_times(t):
        with pytest.raises(MeasurementError):
            power_mw(bad, i, 1.8, 0.0, 1e-6)
    for bad in [np.nan, None, np.full(t.size - 1, 1.8)]:
        with pytest.raises(MeasurementError):
            power_mw(t, i, bad, 0.0, 1e-6)
    for t0, t1 in [(0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6), (-1e-9, 1e-6), (0.0, 1.1e-6), (0.0, np.nan)]:
        with pytest.raises(MeasurementError):
            power_mw(t, i, 1.8, t0, t1)


# CYCLE COUNT

def aligned_clocks(cycles=10, n=16, jitter=0.0):
    ref = np.arange(cycles + 1) / F_REF
    osc = np.arange(cycles * n + 1) / (n * F_REF)
    osc[::n] += jitter * (-1.0) ** np.arange(cycles + 1)
    return ref, osc


def test_count_errors_locked():
    ref, osc = aligned_clocks()
    assert count_errors(ref, osc, 16) == 0
    assert count_errors(ref, osc, 8) == 10
    assert count_errors(ref, osc, 15) == 10


def test_count_errors_edges_on_reference_edges():
    # Aligned edges jitter by 1 ps either side of the reference edge
    ref, osc = aligned_clocks(jitter=1e-12)
    assert count_errors(ref, osc, 16) == 0


def test_count_errors_missing_and_extra_edges():
    ref, osc = aligned_clocks()
    missing = np.delete(osc, 3 * 16 + 5)
    extra = np.sort(np.append(osc, 7 / F_REF + 0.3e-9))
    both = np.sort(np.append(missing, 7 / F_REF + 0.3e-9))
    assert count_errors(ref, missing, 16) == 1
    assert count_errors(ref, extra, 16) == 1
    assert count_errors(ref, both, 16) == 2


def test_count_errors_wrong_frequency():
    ref = np.arange(11) / F_REF
    osc = np.arange(200) / (17 * F_REF)
    assert count_errors(ref, osc, 16) == 10
    assert count_errors(ref, osc, 17) == 0


def test_count_errors_rejects_garbled_input():
    ref, osc = aligned_clocks()
    for bad in garbled_vectors(osc) + broken_times(osc):
        with pytest.raises(MeasurementError):
            count_errors(ref, bad, 16)
    for bad in garbled_vectors(ref) + broken_times(ref) + [ref[:1]]:
        with pytest.raises(MeasurementError):
            count_errors(bad, osc, 16)
    for bad in [0, -16, 16.0, None, True]:
        with pytest.raises(MeasurementError):
            count_errors(ref, osc, bad)
    with pytest.raises(MeasurementError):
        count_errors(ref, osc[osc < 6 / F_REF], 16)
    with pytest.raises(MeasurementError):
        count_errors(ref, osc[osc > 2 / F_REF], 16)


# PHASE AND SIGN

def test_phase_errors_sign_and_size():
    ref = 0.1e-6 + np.arange(5) / F_REF
    offsets = np.array([2e-9, -1.5e-9, 0.3e-9, -9e-9, 8e-9])
    assert np.allclose(phase_errors(ref, ref + offsets), offsets, rtol=0, atol=1e-18)


def test_phase_errors_picks_nearest_feedback_edge():
    ref = np.arange(1, 5) / F_REF
    fb = np.sort(np.concatenate([ref + 3e-9, ref - 5e-9]))
    assert np.allclose(phase_errors(ref, fb), 3e-9, rtol=0, atol=1e-18)
    fb = np.sort(np.concatenate([ref + 6e-9, ref - 2e-9]))
    assert np.allclose(phase_errors(ref, fb), -2e-9, rtol=0, atol=1e-18)


def test_phase_errors_rejects_garbled_input():
    ref = np.arange(5) / F_REF
    fb = ref + 1e-9
    for bad in garbled_vectors(fb) + broken_times(fb) + [fb[:1]]:
        with pytest.raises(MeasurementError):
            phase_errors(ref, bad)
    for bad in garbled_vectors(ref) + broken_times(ref):
        with pytest.raises(MeasurementError):
            phase_errors(bad, fb)
    with pytest.raises(MeasurementError):
        phase_errors(np.arange(8) / F_REF, fb)


def test_sign_errors_counts_wrong_direction():
    error = np.array([2e-12, -3e-12, 5e-12, -4e-12, 0.5e-12, 0.0])
    charge = np.array([1e-15, -2e-15, -1e-15, -1e-15, -1e-15, 1e-15])
    assert sign_errors(error, charge, 1e-12) == 1
    assert sign_errors(error, -charge, 1e-12) == 3
    assert sign_errors(error, charge, 0.1e-12) == 2


def test_sign_errors_zero_charge_is_wrong():
    assert sign_errors([2e-12, -2e-12], [0.0, 0.0], 1e-12) == 2


def test_sign_errors_threshold_is_strict():
    assert sign_errors([1e-12, -1e-12], [-1e-15, 1e-15], 1e-12) == 0


def test_sign_errors_rejects_garbled_input():
    error = np.array([2e-12, -3e-12, 5e-12])
    charge = np.array([1e-15, -2e-15, 1e-15])
    for bad in garbled_vectors(charge) + [charge[:-1]]:
        with pytest.raises(MeasurementError):
            sign_errors(error, bad, 1e-12)
    for bad in garbled_vectors(error):
        with pytest.raises(MeasurementError):
            sign_errors(bad, charge, 1e-12)
    for bad in [-1e-12, np.nan, None]:
        with pytest.raises(MeasurementError):
            sign_errors(error, charge, bad)


# NGSPICE TIME GRID

@pytest.fixture(scope="module")
def ngspice_waveforms():
    t, clock, lock, current = np.loadtxt(CASES / "ngspice_waveforms.txt.gz", skiprows=1).T
    return t, clock, lock, current


def test_ngspice_clock_spur(ngspice_waveforms):
    t, clock, _, _ = ngspice_waveforms
    edges = crossings(t, clock, 0.9, "rise")
    assert edges.size == 35
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(F_OUT, 2e-12), abs=0.1)


def test_ngspice_lock(ngspice_waveforms):
    t, _, lock, _ = ngspice_waveforms
    assert lock_time_us(t, lock, 1.8) == pytest.approx(0.032, abs=1e-6)


def test_ngspice_supply_current_sign(ngspice_waveforms):
    t, _, _, current = ngspice_waveforms
    assert power_mw(t, current, 1.8, 0.0, 45e-9) == pytest.approx(3.6, rel=1e-6)
    assert power_mw(t, current, 1.8, 25e-9, 45e-9) == pytest.approx(5.4, rel=1e-6)
