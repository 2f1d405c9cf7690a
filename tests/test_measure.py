from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    LockNotReached,
    MeasurementError,
    NotSettled,
    band_margin,
    choose_band,
    count_errors,
    crossings,
    cycle_charge,
    event_charge,
    frequency_in,
    half_rate_split,
    lock_time_us,
    period_pp_ps,
    periods,
    phase_drift,
    phase_errors,
    power_mw,
    record_complete,
    settle_time_us,
    settled_frequency,
    settled_lock_time_us,
    settled_offset,
    sign_check,
    sign_errors,
    spur_dbc,
    step_error_pct,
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


def modulated_edges(cycles, amplitude, phase=0.0, f_out=F_OUT):
    """Rising edges over exactly cycles reference periods, late by amplitude*sin(2*pi*F_REF*t + phase)."""
    ideal = np.arange(int(round(cycles * f_out / F_REF)) + 1) / f_out
    return 2.1e-6 + ideal + amplitude * np.sin(2 * np.pi * F_REF * ideal + phase)


@pytest.mark.parametrize("cycles", [4, 8])
@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_spur_exact_whole_cycles(cycles, phase):
    edges = modulated_edges(cycles, 3e-12, phase)
    assert edges.size == 16 * cycles + 1
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(F_OUT, 3e-12), abs=0.05)


@pytest.mark.parametrize("cycles", [4, 8])
def test_spur_record_slightly_short_keeps_every_cycle(cycles):
    # A record 2 ps short of whole periods must not lose its last reference period
    edges = modulated_edges(cycles, 3e-12)
    edges[-1] -= 2e-12
    assert spur_dbc(edges, F_REF) == pytest.approx(expected_spur_dbc(F_OUT, 3e-12), abs=0.3)


@pytest.mark.parametrize("cycles", [4, 8])
def test_spur_uses_the_last_edge(cycles):
    # Only the last edge is displaced, so a fit without it would read a clean clock
    edges = modulated_edges(cycles, 0.0)
    edges[-1] += 5e-12
    assert spur_dbc(edges, F_REF) > -80
    edges[-1] -= 10e-12
    assert spur_dbc(edges, F_REF) > -80


@pytest.mark.parametrize("cycles", [4, 8])
def test_period_pp_sees_first_and_last_period(cycles):
    edges = np.arange(16 * cycles + 1) / F_OUT
    early = edges.copy()
    early[0] -= 7e-12
    late = edges.copy()
    late[-1] += 11e-12
    assert period_pp_ps(early) == pytest.approx(7.0, abs=1e-6)
    assert period_pp_ps(late) == pytest.approx(11.0, abs=1e-6)


def square_clock(edges_late, f_out, t):
    """Clock between 0 and 1.8 V with 20 ps edges, its rising edges moved by edges_late(t)."""
    phase = (t - edges_late(t)) * f_out
    fraction = phase - np.floor(phase)
    ramp = 20e-12 * f_out
    rising = np.clip(fraction / ramp, 0, 1)
    falling = np.clip((fraction - 0.5) / ramp, 0, 1)
    return 1.8 * (rising - falling)


@pytest.mark.parametrize("cycles", [4, 8])
def test_spur_agrees_with_clock_spectrum(cycles):
    # The sideband of the sampled clock waveform, over a window of whole
    # periods of both frequencies, against the edge fit on the same clock.
    amplitude = 4e-12
    samples = cycles * 20000
    t = np.arange(samples + 200) * (1 / F_REF / 20000)
    wave = square_clock(lambda time: amplitude * np.sin(2 * np.pi * F_REF * time), F_OUT, t)
    spectrum = np.abs(np.fft.rfft(wave[:samples] - wave[:samples].mean()))
    carrier = int(round(F_OUT * cycles / F_REF))
    upper, lower = spectrum[carrier + cycles], spectrum[carrier - cycles]
    from_spectrum = 20 * np.log10((upper + lower) / 2 / spectrum[carrier])
    edges = crossings(t, wave, 0.9, "rise")
    assert edges.size == 16 * cycles + 1
    assert from_spectrum == pytest.approx(expected_spur_dbc(F_OUT, amplitude), abs=0.2)
    assert spur_dbc(edges, F_REF) == pytest.approx(from_spectrum, abs=0.5)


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


# SETTLED LOCK TIME

def settling_record(errors, lock_rise, t_stop):
    ref = 0.1e-6 + np.arange(len(errors)) / F_REF
    t, lock = lock_record([lock_rise], t_stop)
    return np.append(t, t_stop), np.append(lock, lock[-1]), ref, np.asarray(errors)


def ringing(cycles, start, decay_cycles, final=30e-12, period_cycles=8):
    k = np.arange(cycles)
    return final + start * np.exp(-k / decay_cycles) * np.cos(2 * np.pi * k / period_cycles)


def test_settled_lock_time_waits_for_the_phase_error():
    errors = ringing(120, 2e-9, 10)
    t, lock, ref, errors = settling_record(errors, 0.8e-6, 2.6e-6)
    outside = np.flatnonzero(np.abs(errors - 30e-12) > 50e-12)[-1]
    time, final = settled_lock_time_us(t, lock, 1.8, ref, errors, 50e-12, 10, 2.6e-6)
    assert time == pytest.approx(ref[outside + 1] * 1e6, rel=1e-9)
    assert time > 0.8
    assert final == pytest.approx(30e-12, abs=0.5e-12)


def test_settled_lock_time_waits_for_lock():
    errors = ringing(120, 2e-9, 3)
    t, lock, ref, errors = settling_record(errors, 1.9e-6, 2.6e-6)
    time, _ = settled_lock_time_us(t, lock, 1.8, ref, errors, 50e-12, 10, 2.6e-6)
    assert time == pytest.approx(1.9, abs=1e-4)


def test_settled_lock_time_ringing_loop_fails():
    # Still ringing by 80 ps at the end of the record, with lock high
    errors = 80e-12 * np.cos(np.pi * np.arange(120) / 4)
    t, lock, ref, errors = settling_record(errors, 0.8e-6, 2.6e-6)
    with pytest.raises(NotSettled):
        settled_lock_time_us(t, lock, 1.8, ref, errors, 50e-12, 10, 2.6e-6)


def test_settled_lock_time_truncated_record_fails():
    errors = ringing(60, 2e-9, 3)
    t, lock, ref, errors = settling_record(errors, 0.8e-6, 1.4e-6)
    with pytest.raises(MeasurementError):
        settled_lock_time_us(t, lock, 1.8, ref, errors, 50e-12, 10, 2.6e-6)
    with pytest.raises(MeasurementError):
        record_complete(t, 2.6e-6)
    with pytest.raises(MeasurementError):
        record_complete(t, 1.4e-6 + 1e-9)
    record_complete(t, 1.4e-6)

    # A stop time written to the deck with nine digits ends the record a few
    # attoseconds short of the one asked for.
    record_complete(t, 1.4e-6 * (1 + 2e-9))


def test_settled_lock_time_rejects_garbled_input():
    errors = ringing(120, 2e-9, 10)
    t, lock, ref, errors = settling_record(errors, 0.8e-6, 2.6e-6)
    for bad in garbled_vectors(errors) + [errors[:-1]]:
        with pytest.raises(MeasurementError):
            settled_lock_time_us(t, lock, 1.8, ref, bad, 50e-12, 10, 2.6e-6)
    for bad in [0.0, -50e-12, None]:
        with pytest.raises(MeasurementError):
            settled_lock_time_us(t, lock, 1.8, ref, errors, bad, 10, 2.6e-6)
    with pytest.raises(MeasurementError):
        settled_lock_time_us(t, lock, 1.8, ref[:5], errors[:5], 50e-12, 10, 2.6e-6)


# SIGN CHECK ON SYNTHETIC EDGES

def pump_loop(start_error, step, step_cycle, cycles, up_current, down_current, gain=0.35):
    """Reference and feedback edges of a first-order loop, with the charge of each cycle.

    The pump acts on the phase error of a cycle with its up or down source, and
    the next feedback edge moves by gain times that error over the up current.
    """
    ref = 0.2e-6 + np.arange(cycles + 1) / F_REF
    ref[step_cycle:] += step
    fb = np.empty(cycles + 1)
    error = start_error
    charge = np.empty(cycles)
    for k in range(cycles + 1):
        fb[k] = ref[k] + error
        if k == cycles:
            break
        charge[k] = (up_current if error > 0 else -down_current) * abs(error)
        error -= gain * charge[k] / 42e-6
        if k + 1 == step_cycle:
            error -= step
    return ref, fb, charge


def test_sign_check_healthy_pump_judges_both_signs():
    ref, fb, charge = pump_loop(-200e-12, -400e-12, 6, 12, 42e-6, 42e-6)
    errors = phase_errors(ref, fb)
    assert np.all(errors[:6] < -20e-12) and np.all(errors[6:12] > 20e-12)
    assert sign_check(errors[:-1], charge, 20e-12) == (0, 6, 6)


def test_sign_check_dead_down_source():
    ref, fb, charge = pump_loop(-200e-12, -400e-12, 6, 12, 42e-6, 0.0)
    errors = phase_errors(ref, fb)
    wrong, late, early = sign_check(errors[:-1], charge, 20e-12)
    assert (late, early) == (6, 6)
    assert wrong == 6


def test_sign_check_dead_up_source():
    ref, fb, charge = pump_loop(-200e-12, -400e-12, 6, 12, 0.0, 42e-6)
    wrong, late, early = sign_check(phase_errors(ref, fb)[:-1], charge, 20e-12)
    assert wrong >= 5 and late >= 5


def test_sign_check_swapped_pump():
    ref, fb, charge = pump_loop(-200e-12, -400e-12, 6, 12, 42e-6, 42e-6)
    assert sign_check(phase_errors(ref, fb)[:-1], -charge, 20e-12)[0] == 12


def test_sign_check_counts_judged_cycles_only():
    error = np.array([30e-12, -30e-12, 10e-12, -10e-12, 25e-12])
    charge = np.array([1e-15, -1e-15, -1e-15, 1e-15, 1e-15])
    assert sign_check(error, charge, 20e-12) == (0, 2, 1)
    assert sign_check(-error, charge, 20e-12) == (3, 1, 2)


def test_settled_offset():
    errors = 12e-12 + 30e-12 * np.array([1, -1, 0.5, -0.5, 0.2, -0.2, 0, 0])
    assert settled_offset(errors, 50e-12) == pytest.approx(12e-12, abs=1e-18)
    with pytest.raises(NotSettled):
        settled_offset(errors * 3, 50e-12)
    with pytest.raises(NotSettled):
        settled_offset(-errors * 3, 50e-12)
    for bad in garbled_vectors(errors) + [errors[:1]]:
        with pytest.raises(MeasurementError):
            settled_offset(bad, 50e-12)


def test_step_error_pct():
    measured = np.array([-200, -150, 300, 220, 160]) * 1e-12
    predicted = np.array([-200, -140, 340, 230, 150]) * 1e-12
    assert step_error_pct(measured, predicted, -400e-12) == pytest.approx(10.0, abs=1e-9)
    assert step_error_pct(predicted, measured, 400e-12) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        step_error_pct(measured, predicted[:-1], 400e-12)
    with pytest.raises(MeasurementError):
        step_error_pct(measured, predicted, 0.0)


# IN-LOCK COUNT WINDOWS

def ring_with_lead(lead, wobble, cycles=12, n=16):
    """Ring edges whose every n-th edge leads the reference by lead, moved by wobble in turn."""
    ref = 1e-6 + np.arange(cycles + 1) / F_REF
    osc = 1e-6 - lead + np.arange(cycles * n + 2) / (n * F_REF)
    osc += wobble * (-1.0) ** (np.arange(osc.size) // n)
    return ref, osc


def test_count_windows_follow_the_divider_delay():
    # The edge after the one that makes fb sits 0.83 ns after the reference
    # edge and swings by 0.25 ns, across a window fixed on the reference.
    ref, osc = ring_with_lead(0.418e-9, 0.25e-9)
    assert count_errors(ref, osc, 16, lead=0.418e-9) == 0
    assert count_errors(ref, osc, 16) > 0


def test_count_windows_lead_in_either_direction():
    ref, osc = ring_with_lead(-0.418e-9, 0.25e-9)
    assert count_errors(ref, osc, 16, lead=-0.418e-9) == 0
    assert count_errors(ref, osc, 16, lead=0.418e-9) > 0


def test_count_windows_reject_a_lead_past_half_a_cycle():
    ref, osc = ring_with_lead(0.418e-9, 0.0)
    for bad in [10e-9, -10e-9, np.nan, None]:
        with pytest.raises(MeasurementError):
            count_errors(ref, osc, 16, lead=bad)


# OPEN-LOOP FREQUENCY

def settling_clock(f_final, f_step, tau, t_stop):
    """Edges of a clock whose frequency is f_final - f_step*exp(-t/tau)."""
    t = np.linspace(0, t_stop, 400001)
    phase = f_final * t + f_step * tau * (np.exp(-t / tau) - 1)
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, t)


@pytest.mark.parametrize("f_step", [6e6, -6e6])
def test_settled_frequency_reaches_the_limit(f_step):
    edges = settling_clock(800e6, f_step, 15e-9, 55e-9)
    frequency, last = settled_frequency(edges, 10e-9)
    assert frequency == pytest.approx(800e6, abs=0.05e6)
    assert abs(last - 800e6) > 0.1e6
    assert np.sign(800e6 - last) == np.sign(f_step)


def test_settled_frequency_caps_the_ratio():
    # Windows of 10 ns on a 60 ns time constant step by 0.846 a window, so the
    # sum stops at the cap of 0.7.
    edges = settling_clock(800e6, 6e6, 60e-9, 55e-9)
    frequency, last = settled_frequency(edges, 10e-9)
    ends = edges[-1] - 10e-9 * np.arange(3, -1, -1)
    counts = np.interp(ends, edges, np.arange(edges.size))
    rates = np.diff(counts) / 10e-9
    assert frequency == pytest.approx(rates[-1] + (rates[2] - rates[1]) * 0.7 / 0.3, rel=1e-12)
    assert frequency < 800e6 - 0.3e6


def test_settled_frequency_steady_clock_is_not_moved():
    edges = np.arange(60) / 800e6
    edges[-1] += 1e-13
    frequency, last = settled_frequency(edges, 10e-9)
    assert frequency == pytest.approx(800e6, rel=1e-4)


def test_settled_frequency_rejects_short_or_garbled_edges():
    with pytest.raises(MeasurementError):
        settled_frequency(np.arange(20) / 800e6, 10e-9)
    edges = np.arange(60) / 800e6
    for bad in garbled_vectors(edges) + broken_times(edges):
        with pytest.raises(MeasurementError):
            settled_frequency(bad, 10e-9)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0.0)


def test_frequency_in_window():
    edges = np.arange(100) / 800e6
    assert frequency_in(edges, 10e-9, 50e-9) == pytest.approx(800e6, rel=1e-12)
    assert np.isnan(frequency_in(edges, 10.1e-9, 11.2e-9))
    assert np.isnan(frequency_in(edges, 200e-9, 300e-9))


def test_frequency_in_counts_edges_not_span():
    edges = np.array([0.0, 1e-9, 2e-9, 3e-9, 10e-9])
    assert frequency_in(edges, 0.0, 3e-9) == pytest.approx(1e9, rel=1e-12)
    assert frequency_in(edges, 0.0, 10e-9) == pytest.approx(0.4e9, rel=1e-12)


# BANDS

CONTROL = [0.4, 0.9, 1.4]


def test_choose_band_nearest_mid_in_either_order():
    # 800 MHz sits at 0.6 V in one band and 1.05 V in the other
    near_top = [700.0, 950.0, 1200.0]
    near_mid = [500.0, 750.0, 1000.0]
    assert choose_band(800.0, [near_top, near_mid], CONTROL, 0.9) == (1, pytest.approx(1.0))
    assert choose_band(800.0, [near_mid, near_top], CONTROL, 0.9) == (0, pytest.approx(1.0))
    assert choose_band(800.0, [[700.0, 800.0, 900.0], near_mid], CONTROL, 0.9) == (0, pytest.approx(0.9))


def test_choose_band_skips_missing_and_out_of_range():
    assert choose_band(800.0, [[700.0, np.nan, 900.0], [500.0, 750.0, 1000.0]], CONTROL, 0.9)[0] == 1
    with pytest.raises(MeasurementError):
        choose_band(1300.0, [[700.0, 950.0, 1200.0], [500.0, 750.0, 1000.0]], CONTROL, 0.9)
    with pytest.raises(MeasurementError):
        choose_band(800.0, [[700.0, 950.0]], CONTROL, 0.9)


def test_band_margin_best_band_worst_ratio():
    # Ratios 8 and 16 at 50 MHz. Band A covers 380 to 640 MHz, band B 600 to 880.
    # 400 MHz: A gives 5%. 800 MHz: B gives min(25, 10) = 10%. Worst is 5%.
    low_band = [380.0, 510.0, 640.0]
    high_band = [600.0, 740.0, 880.0]
    for table in ([low_band, high_band], [high_band, low_band]):
        assert band_margin(table, CONTROL, [8, 16], 50.0, 0.4, 1.4) == pytest.approx(5.0)
        assert band_margin(table, CONTROL, [16, 8], 50.0, 0.4, 1.4) == pytest.approx(5.0)
        assert band_margin(table, CONTROL, [16], 50.0, 0.4, 1.4) == pytest.approx(10.0)


def test_band_margin_uncovered_ratio_is_negative():
    table = [[420.0, 500.0, 600.0]]
    assert band_margin(table, CONTROL, [8], 50.0, 0.4, 1.4) == pytest.approx(-5.0)
    assert band_margin(table, CONTROL, [8, 10], 50.0, 0.4, 1.4) == pytest.approx(-5.0)


def test_band_margin_interpolates_the_control_ends():
    table = [[300.0, 500.0, 700.0, 900.0]]
    assert band_margin(table, [0.2, 0.6, 1.0, 1.6], [12], 50.0, 0.4, 1.4) == pytest.approx(
        100 * min(600 - 400, (700 + 200 * 4 / 6) - 600) / 600)


def test_band_margin_rejects_garbled_table():
    with pytest.raises(MeasurementError):
        band_margin([[380.0, np.nan, 640.0]], CONTROL, [8], 50.0, 0.4, 1.4)
    with pytest.raises(MeasurementError):
        band_margin([[380.0, 640.0]], CONTROL, [8], 50.0, 0.4, 1.4)
    with pytest.raises(MeasurementError):
        band_margin([[380.0, 510.0, 640.0]], CONTROL, [], 50.0, 0.4, 1.4)


# CHARGE A CYCLE

def test_cycle_charge_takes_pulses_either_side_of_the_edge():
    # A down pulse just before the second edge and an up pulse just after the third
    ref = 0.1e-6 + np.arange(4) / F_REF
    t = np.linspace(0.05e-6, 0.3e-6, 25001)
    current = np.zeros_like(t)
    current[(t > ref[1] - 0.3e-9) & (t < ref[1])] = -40e-6
    current[(t > ref[2]) & (t < ref[2] + 0.5e-9)] = 40e-6
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
    v_c2 = 0.9 + charge / 1e-12
    v_c1 = np.full(t.size, 0.9)
    found = cycle_charge(t, v_c1, v_c2, ref, 40e-12, 1e-12)
    assert np.allclose(found, [0.0, -12e-15, 20e-15, 0.0], rtol=0, atol=0.6e-15)
    swapped = cycle_charge(t, v_c2, v_c1, ref, 1e-12, 40e-12)
    assert np.allclose(swapped, found, rtol=0, atol=1e-20)


def test_cycle_charge_weighs_both_capacitors():
    t = np.linspace(0, 100e-9, 1001)
    ref = np.array([20e-9, 40e-9, 60e-9])
    v_c1 = 0.9 + (t > 40e-9) * 0.01
    v_c2 = 0.9 + (t > 40e-9) * 0.1
    assert np.allclose(cycle_charge(t, v_c1, v_c2, ref, 40e-12, 0.8e-12),
                       [0.0, 0.48e-12, 0.0], rtol=0, atol=1e-18)


def test_cycle_charge_rejects_short_record():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full(t.size, 0.9)
    with pytest.raises(MeasurementError):
        cycle_charge(t, v, v, np.array([5e-9, 25e-9, 45e-9]), 40e-12, 0.8e-12)
    with pytest.raises(MeasurementError):
        cycle_charge(t, v, v, np.array([60e-9, 80e-9, 100e-9]), 40e-12, 0.8e-12)
    for bad in garbled_vectors(v) + [v[:-1]]:
        with pytest.raises(MeasurementError):
            cycle_charge(t, bad, v, np.array([20e-9, 40e-9, 60e-9]), 40e-12, 0.8e-12)


# PHASE DRIFT

def test_phase_drift_of_a_ramp_with_ripple():
    cycles = np.arange(8)
    errors = 49e-12 - 3e-12 * cycles + 1e-12 * (-1.0) ** cycles
    assert phase_drift(errors) == pytest.approx(-3e-12 - 2e-12 / 21, rel=1e-9)
    assert phase_drift(errors[::-1]) == pytest.approx(3e-12 + 2e-12 / 21, rel=1e-9)


def test_phase_drift_of_a_steady_offset_is_zero():
    assert phase_drift(np.full(8, 41e-12)) == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("errors", [None, [1e-12, 2e-12], [1e-12, np.nan, 2e-12], "1 2 3"])
def test_phase_drift_rejects_short_or_garbled_errors(errors):
    with pytest.raises(MeasurementError):
        phase_drift(errors)


# HALF-RATE PATTERN

def test_half_rate_split_takes_out_the_alternate_cycles():
    # 1247.3 and 1252.3 ps in turn, with one period 1.7 ps long
    period = np.where(np.arange(32) % 2 == 0, 1247.3e-12, 1252.3e-12)
    period[9] += 1.7e-12
    edges = np.concatenate([[0.0], np.cumsum(period)])
    pattern, rest = half_rate_split(edges)
    assert pattern == pytest.approx(5.0, abs=0.15)
    assert rest == pytest.approx(1.7, abs=0.15)
    assert period_pp_ps(edges) == pytest.approx(6.7, abs=1e-6)


def test_half_rate_split_leaves_a_drift_to_the_rest():
    period = 1.25e-9 + 0.1e-12 * np.arange(32)
    pattern, rest = half_rate_split(np.concatenate([[0.0], np.cumsum(period)]))
    assert pattern == pytest.approx(0.0, abs=1e-6)
    assert rest == pytest.approx(3.1, abs=1e-6)


def test_half_rate_split_rejects_short_or_garbled_edges():
    for edges in [None, [0.0, 1e-9, 2e-9, 3e-9], [0.0, 2e-9, 1e-9, 3e-9, 4e-9], [0.0, 1e-9, np.nan, 3e-9, 4e-9]]:
        with pytest.raises(MeasurementError):
            half_rate_split(edges)


# CHARGE OF A PUMP EVENT

def pump_record(charge, width, steady, edge=5e-9, stop=20e-9):
    # Triangular pulse of the given charge centred 0.2 ns after the edge, on a steady current
    t = uneven_grid(stop, 5e-12)
    peak = 2 * charge / width
    pulse = peak * np.clip(1 - np.abs(t - edge - 0.2e-9) / (width / 2), 0, None)
    return t, pulse + steady


def test_event_charge_of_a_known_pulse():
    t, current = pump_record(-1.16e-15, 0.3e-9, -0.5e-9)
    charge, steady = event_charge(t, current, 5e-9, 1e-9, 3e-9, 5e-9)
    assert charge == pytest.approx(-1.16e-15, rel=0.01)
    assert steady == pytest.approx(-0.5e-9, rel=0.01)


def test_event_charge_of_either_sign():
    t, current = pump_record(0.8e-15, 0.3e-9, 0.0)
    assert event_charge(t, current, 5e-9, 1e-9, 3e-9, 5e-9)[0] == pytest.approx(0.8e-15, rel=0.01)
    t, current = pump_record(-0.8e-15, 0.3e-9, 0.0)
    assert event_charge(t, current, 5e-9, 1e-9, 3e-9, 5e-9)[0] == pytest.approx(-0.8e-15, rel=0.01)


def test_event_charge_window_misses_an_early_pulse():
    # The window must start ahead of the pulse: starting after it sees none of it
    t, current = pump_record(-1.16e-15, 0.3e-9, 0.0)
    assert abs(event_charge(t, current, 5.6e-9, 0.1e-9, 3e-9, 5e-9)[0]) < 0.01e-15


def test_event_charge_rejects_a_window_beyond_the_record_or_garbled_input():
    t, current = pump_record(-1.16e-15, 0.3e-9, 0.0)
    with pytest.raises(MeasurementError):
        event_charge(t, current, 15e-9, 1e-9, 3e-9, 5e-9)
    with pytest.raises(MeasurementError):
        event_charge(t, current[:-1], 5e-9, 1e-9, 3e-9, 5e-9)
    with pytest.raises(MeasurementError):
        event_charge(t, current, 5e-9, -1e-9, 3e-9, 5e-9)
    for broken in garbled_vectors(current):
        with pytest.raises(MeasurementError):
            event_charge(t, broken, 5e-9, 1e-9, 3e-9, 5e-9)
