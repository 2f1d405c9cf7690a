import pathlib
import re
import sys

import numpy as np
import pytest

from model.measure import MeasurementError
from model.waves import WaveformError
from model.picker import (
    capture_edges,
    classify,
    figures,
    phase_delays,
    phase_tenths,
    pulses,
    runts,
    settle_times,
    stretch_error_pts,
    first_stretch,
    turn_errors,
    turn_step_errors,
    unrequested_runs,
    worst_latency_cycles,
)

T = 1.25e-9
VDD = 1.8
EDGE = 20e-12


# HELPERS

def clock_wave(rises, high, t_stop, step=2e-12):
    """Trapezoid clock with the given rising edges (mid-rail) and high times."""
    points = [(0.0, 0.0)]
    for rise, width in zip(rises, high):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    points.append((t_stop, 0.0))
    t = np.arange(0.0, t_stop, step)
    knots, values = zip(*points)
    return t, np.interp(t, knots, values)


def edges_from_ratios(ratios, start=2 * T):
    return start + np.concatenate([[0.0], np.cumsum(ratios)]) * T


def ring_phase0(t_stop):
    rises = np.arange(T / 4, t_stop - T, T)
    return clock_wave(rises, [T / 2] * len(rises), t_stop)


def record(ratios, high_share=0.5, closed=()):
    rises = edges_from_ratios(ratios)
    t_stop = rises[-1] + 3 * T
    t, clk = clock_wave(rises, [high_share * T] * len(rises), t_stop)
    _, ph0 = ring_phase0(t_stop)
    request = np.where(t > 1.0e-9, VDD, 0.0)
    return t, clk, ph0, request, list(closed), rises


# KNOWN SEQUENCE

def test_one_turn_known_answer():
    ratios = [1.0] * 3 + [1.1] * 10 + [1.0] * 3
    t, clk, ph0, request, closed, rises = record(ratios)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["nominal_s"] == pytest.approx(T, rel=1e-4)
    assert result["stretched"] == 10
    assert result["irregular"] == 0
    assert result["stretch_error_pts"] < 0.05
    # The shortest pulse is the high half of a nominal period
    assert result["min_pulse_pct"] == pytest.approx(50.0, abs=0.2)
    # The request rose at 1 ns, and the run begins at the fourth rising edge
    assert result["latency_cycles"] == pytest.approx((rises[3] - 1.0e-9) / T, abs=0.01)


def test_back_to_back_turns_are_regular():
    classes = ["nominal"] + ["stretched"] * 20 + ["nominal"]
    assert turn_errors(classes) == 0


# FACTOR OF 2, SIGN AND ORDER

def test_stretch_error_in_points():
    ratios = [1.0] * 2 + [1.12] * 10 + [1.0] * 2
    t, clk, ph0, request, closed, _ = record(ratios)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["stretch_error_pts"] == pytest.approx(2.0, abs=0.05)


def test_short_step_counts_like_a_long_one():
    ratios = [1.0] * 2 + [1.08] * 10 + [1.0] * 2
    t, clk, ph0, request, closed, _ = record(ratios)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["stretch_error_pts"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stretch_either_order(order):
    steps = ([1.12] + [1.09] * 9)[::order]
    rises = edges_from_ratios([1.0] + steps + [1.0])
    classes = classify(rises, T, [])
    assert stretch_error_pts(rises, classes, T) == pytest.approx(2.0, abs=1e-6)


def test_high_and_low_pulses_not_swapped():
    t, clk, ph0, request, closed, _ = record([1.0] * 2 + [1.1] * 10 + [1.0] * 2, high_share=0.4)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["min_pulse_pct"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_pulse_either_order(order):
    widths = [0.6e-9, 0.5e-9][::order]
    rises = [1e-9, 3e-9]
    falls = [rise + width for rise, width in zip(rises, widths)]
    shortest = min(width for width, _ in pulses(rises, falls))
    assert shortest == pytest.approx(0.5e-9)


# IRREGULAR PERIODS

def test_two_step_period_is_irregular():
    ratios = [1.0] * 2 + [1.1] * 5 + [1.2] + [1.1] * 4 + [1.0] * 2
    t, clk, ph0, request, closed, _ = record(ratios)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    # The odd period splits the turn into two runs, neither of which ends at phase 0
    assert result["irregular"] == 3


def test_turn_cut_short_is_irregular():
    assert turn_errors(["nominal"] + ["stretched"] * 7 + ["nominal"]) == 1
    assert turn_errors(["nominal"] + ["stretched"] * 10) == 1


def test_gate_swallows_last_step_only():
    assert turn_errors(["stretched"] * 9 + ["gated"]) == 0
    assert turn_errors(["stretched"] * 10 + ["gated"]) == 0
    assert turn_errors(["stretched"] * 8 + ["gated"]) == 1


@pytest.mark.parametrize("gate_closes", [True, False])
def test_record_ending_in_a_closed_gate(gate_closes):
    ratios = [1.0] * 2 + [1.1] * 9
    rises = edges_from_ratios(ratios)
    t_stop = rises[-1] + 4 * T
    t, clk = clock_wave(rises, [0.5 * T] * len(rises), t_stop)
    _, ph0 = ring_phase0(t_stop)
    request = np.where(t > 1.0e-9, VDD, 0.0)
    closed = [(rises[-1] - 2 * T, t_stop)] if gate_closes else []
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["irregular"] == (0 if gate_closes else 1)


def test_gap_needs_a_closed_gate():
    rises = edges_from_ratios([1.0, 1.0, 6.0, 1.0])
    assert classify(rises, T, [])[2] == "irregular"
    assert classify(rises, T, [(rises[2] + T, rises[2] + 3 * T)])[2] == "gated"


def test_runt_is_found():
    t = np.arange(0, 10e-9, 5e-12)
    clk = np.interp(t, [0, 2e-9, 2.1e-9, 2.3e-9, 2.4e-9, 10e-9], [0, 0, 0.9, 0.9, 0, 0])
    assert runts(t, clk, VDD) == 1
    full = np.interp(t, [0, 2e-9, 2.1e-9, 2.7e-9, 2.8e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])
    assert runts(t, full, VDD) == 0


# SYNCHRONIZER

@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_known_answer(rising):
    t = np.arange(0, 6e-9, 1e-12)
    _, ph0 = clock_wave([1e-9, 2.25e-9, 3.5e-9, 4.75e-9], [T / 2] * 4, 6e-9, step=1e-12)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    start = 2.25e-9 + 300e-12
    node = np.interp(t, [0, start, start + 40e-12, 6e-9], [low, low, high, high])
    settle = settle_times(t, ph0, node, VDD)
    # 90% of a 40 ps ramp, after 300 ps
    assert settle == pytest.approx([336e-12], abs=1.5e-12)


def test_worst_latency_adds_a_period():
    rises = edges_from_ratios([1.0] * 3 + [1.1] * 10 + [1.0])
    classes = classify(rises, T, [])
    capture = rises[3] - 1.5 * T
    # 1.5 periods from the capture edge, plus the period a late request waits
    assert worst_latency_cycles(rises, classes, [capture], T) == pytest.approx(2.5)
    assert worst_latency_cycles(rises, classes, [capture - 2 * T, capture], T) == pytest.approx(2.5)


def test_capture_edge_is_the_rising_edge_before():
    t, phase7 = clock_wave(np.arange(0.7 * T + T / 4, 10e-9 - T, T), [T / 2] * 6, 10e-9)
    rises = 0.7 * T + T / 4 + np.arange(6) * T
    flop = np.where(t < rises[2] + 150e-12, VDD, 0.0)
    assert capture_edges(t, phase7, flop, VDD) == pytest.approx([rises[2]], abs=2e-12)
    with pytest.raises(MeasurementError):
        capture_edges(t, phase7, np.full(t.size, VDD), VDD)


def test_phase_tenths():
    t, ph0 = ring_phase0(10e-9)
    first = T / 4
    edges = [first + 0.05 * T, first + T + 0.35 * T, first + 2 * T + 0.95 * T]
    assert phase_tenths(edges, t, ph0, VDD) == [0, 3, 9]


# MASKED LINE

def test_turn_before_any_request_is_irregular():
    ratios = [1.0] * 3 + [1.1] * 10 + [1.0] * 3 + [1.1] * 10 + [1.0] * 3
    t, clk, ph0, _, closed, rises = record(ratios)
    request = np.where(t > rises[10], VDD, 0.0)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["unrequested"] == 1
    assert result["irregular"] == 1
    # Only the requested run counts for latency, 6 periods after the request
    assert result["latency_cycles"] == pytest.approx((rises[16] - rises[10]) / T, abs=0.01)


def test_record_with_only_an_unrequested_turn():
    ratios = [1.0] * 3 + [1.1] * 10 + [1.0] * 3
    t, clk, ph0, _, closed, rises = record(ratios)
    request = np.where(t > rises[8], VDD, 0.0)
    result = figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])
    assert result["irregular"] == 1
    assert result["latency_cycles"] is None


def test_requested_turns_are_not_counted():
    classes = ["nominal"] * 2 + ["stretched"] * 10 + ["nominal"]
    rises = edges_from_ratios([1.0] * 2 + [1.1] * 10 + [1.0])
    assert unrequested_runs(rises, classes, [rises[1]]) == 0
    assert unrequested_runs(rises, classes, [rises[3]]) == 1
    assert unrequested_runs(rises, classes, []) == 1


# MISSING OR GARBLED INPUT

def test_missing_input_fails():
    t, clk, ph0, request, closed, _ = record([1.0] * 2 + [1.1] * 10 + [1.0] * 2)
    with pytest.raises(MeasurementError):
        figures(t, None, ph0, request, closed, VDD, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        figures(t, clk, ph0, request, None, VDD, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        figures(t, clk, ph0[:-5], request, closed, VDD, 0.0, t[-1])


def test_garbled_input_fails():
    t, clk, ph0, request, closed, _ = record([1.0] * 2 + [1.1] * 10 + [1.0] * 2)
    bad = clk.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        figures(t, bad, ph0, request, closed, VDD, 0.0, t[-1])
    shuffled = t.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(MeasurementError):
        figures(shuffled, clk, ph0, request, closed, VDD, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        figures(t, clk, ph0, request, [(5e-9, 4e-9)], VDD, 0.0, t[-1])


def test_record_without_stretch_fails():
    t, clk, ph0, request, closed, _ = record([1.0] * 8)
    with pytest.raises(MeasurementError):
        figures(t, clk, ph0, request, closed, VDD, 0.0, t[-1])


def test_quiet_synchronizer_fails():
    t, ph0 = ring_phase0(10e-9)
    with pytest.raises(MeasurementError):
        settle_times(t, ph0, np.full(t.size, VDD), VDD)


# TURNS THROUGH THE TOP

def test_turn_steps_known_answer():
    ratios = [1.0] * 3 + [1.148] + [1.096] * 8 + [1.045] + [1.0] * 3
    errors = turn_step_errors(edges_from_ratios(ratios), T, 0.0, 1)
    assert errors.size == 10
    assert errors[0] == pytest.approx(4.8)
    assert errors[-1] == pytest.approx(-5.5)
    assert np.allclose(errors[1:-1], -0.4)


def test_turn_steps_keep_a_period_that_reads_nominal():
    # The last step of a turn at 1.045 reads as nominal in the picker bench's classes
    ratios = [1.0] * 2 + [1.1] * 9 + [1.045] + [1.0] * 2
    rises = edges_from_ratios(ratios)
    assert stretch_error_pts(rises, classify(rises, T, []), T) == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(turn_step_errors(rises, T, 0.0, 1))) == pytest.approx(5.5)


def test_turn_steps_start_after_the_given_time():
    ratios = [1.0, 1.13] + [1.1] * 9 + [1.0] * 3 + [1.1] * 10 + [1.0] * 2
    rises = edges_from_ratios(ratios)
    assert turn_step_errors(rises, T, 0.0, 1)[0] == pytest.approx(3.0)
    assert np.allclose(turn_step_errors(rises, T, rises[12], 1), 0.0)


def test_first_stretch_index():
    rises = edges_from_ratios([1.0, 1.04, 1.0, 1.06, 1.1, 1.0])
    assert first_stretch(rises, T, 0.0) == 3
    assert first_stretch(rises, T, rises[4]) == 4


def test_turn_steps_of_two_turns():
    ratios = [1.0] + [1.1] * 19 + [1.07] + [1.0] * 2
    errors = turn_step_errors(edges_from_ratios(ratios), T, 0.0, 2)
    assert errors.size == 20
    assert errors[-1] == pytest.approx(-3.0)


def test_turn_steps_record_too_short_fails():
    rises = edges_from_ratios([1.0] + [1.1] * 8)
    with pytest.raises(MeasurementError):
        turn_step_errors(rises, T, 0.0, 1)


def test_turn_steps_without_stretch_fail():
    with pytest.raises(MeasurementError):
        turn_step_errors(edges_from_ratios([1.0] * 12), T, 0.0, 1)


@pytest.mark.parametrize("bad", [None, [1e-9], [2e-9, 1e-9, 3e-9], [0.0, np.nan, 2e-9]])
def test_turn_steps_garbled_edges_fail(bad):
    with pytest.raises(MeasurementError):
        turn_step_errors(bad, T, 0.0, 1)


@pytest.mark.parametrize("turns", [0, 1.5, None, True])
def test_turn_steps_bad_turn_count_fails(turns):
    with pytest.raises(MeasurementError):
        turn_step_errors(edges_from_ratios([1.1] * 12), T, 0.0, turns)


def two_phases(lag, t_stop=10 * T):
    rises = np.arange(T / 4, t_stop - T, T)
    t, first = clock_wave(rises, [T / 2] * len(rises), t_stop)
    _, second = clock_wave(rises + lag, [T / 2] * len(rises), t_stop)
    return t, first, second


def test_phase_delay_known_answer():
    t, first, second = two_phases(0.174e-9)
    assert phase_delays(t, first, second, VDD, 0.0) == pytest.approx(0.174e-9, rel=1e-3)


def test_phase_delay_order_matters():
    # The delay from the later phase round to the earlier one is the rest of the period
    t, first, second = two_phases(0.0766e-9)
    assert phase_delays(t, first, second, VDD, 0.0) == pytest.approx(0.0766e-9, rel=1e-3)
    assert phase_delays(t, second, first, VDD, 0.0) == pytest.approx(T - 0.0766e-9, rel=1e-3)


def test_phase_delay_needs_edges_after_start():
    t, first, second = two_phases(0.1e-9)
    with pytest.raises(MeasurementError):
        phase_delays(t, first, second, VDD, t[-1] - T)


def test_phase_delay_garbled_input_fails():
    t, first, second = two_phases(0.1e-9)
    with pytest.raises(MeasurementError):
        phase_delays(t, first, second[:-1], VDD, 0.0)
    with pytest.raises(MeasurementError):
        phase_delays(t, first, None, VDD, 0.0)


# RING SEARCH OF THE BENCH

def bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
    import picker as bench_script
    return bench_script


def fake_search(frequencies):
    """Stand-in for ngspice on the search deck, writing phase 0 at the given frequencies."""
    def run(deck, log):
        stop = float(re.search(r"^\.param stop=([0-9.]+)n", deck.read_text(), re.M).group(1)) * 1e-9
        for frequency, name in zip(frequencies, ("ring_first.txt", "ring_second.txt")):
            if frequency is None:
                continue
            t = np.arange(0.0, stop, 2e-12)
            v = np.where((t * frequency) % 1.0 < 0.5, VDD, 0.0)
            with open(deck.parent / name, "w") as handle:
                handle.write(" time v(ph0)\n")
                for row in zip(t, v):
                    handle.write(" %.12e %.6e\n" % row)
    return run


def test_search_reads_both_settings_in_order(tmp_path, monkeypatch):
    script = bench()
    monkeypatch.setattr(script, "run_ngspice", fake_search([700e6, 900e6]))
    low, high = script.ring_frequencies(tmp_path, [(1, 0.75), (1, 1.05)], 800e6, 560e6, VDD, 75)
    assert low == pytest.approx(700e6, rel=1e-3)
    assert high == pytest.approx(900e6, rel=1e-3)
    monkeypatch.setattr(script, "run_ngspice", fake_search([900e6, 700e6]))
    assert script.ring_frequencies(tmp_path, [(1, 1.05), (1, 0.75)], 800e6, 560e6, VDD, 75) == \
        pytest.approx([900e6, 700e6], rel=1e-3)


def test_search_setting_written_to_the_deck(tmp_path, monkeypatch):
    script = bench()
    monkeypatch.setattr(script, "run_ngspice", fake_search([500e6, 800e6]))
    script.ring_frequencies(tmp_path, [(8, 0.9), (0, 0.9)], 800e6, 400e6, VDD, 75)
    text = next(tmp_path.glob("search_*.sp")).read_text()
    assert re.search(r"^\.param band0=0 band1=0 band2=0 band3=1", text, re.M)
    assert re.search(r"^\.param second_band0=0 second_band1=0 second_band2=0 second_band3=0", text, re.M)
    assert re.search(r"^\.param tstep=16\.67p", text, re.M)


def test_search_missing_second_table_fails(tmp_path, monkeypatch):
    script = bench()
    monkeypatch.setattr(script, "run_ngspice", fake_search([700e6, None]))
    with pytest.raises(WaveformError):
        script.ring_frequencies(tmp_path, [(1, 0.75), (1, 1.05)], 800e6, 560e6, VDD, 75)


def test_search_stopped_ring_fails(tmp_path, monkeypatch):
    script = bench()
    monkeypatch.setattr(script, "run_ngspice", fake_search([700e6, 1e6]))
    with pytest.raises(script.BenchError):
        script.ring_frequencies(tmp_path, [(1, 0.75), (1, 1.05)], 800e6, 560e6, VDD, 75)


def test_run_deck_controls_end_flat():
    # A B-source pwl goes on along its last slope, so each must end level, at one second
    deck = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "picker_run.sp").read_text()
    sources = re.findall(r"^B\w+ \w+ 0 V = pwl\(time,(.*?)\)\s*$", deck.replace("\n+", ""), re.M)
    assert len(sources) == 4
    for source in sources:
        values = [item.strip() for item in source.split(",")]
        assert len(values) % 2 == 0
        assert values[-2] == "1"
        assert values[-1] == values[-3]
