import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402

RATIO = 1.25


# CODE ESTIMATES

def test_code_for_within_a_length():
    # 1.1 times the delay at fine 100 is (617 + 100) * 1.1 - 617 = 171.7.
    assert detector.code_for(1.1e-9, (3, 100), 1.0e-9, RATIO) == (3, 172)
    assert detector.code_for(1.0e-9, (3, 100), 1.1e-9, RATIO) == (3, 35)


def test_code_for_moves_the_length_past_the_hop_limits():
    # 1.3 times fine 100 is code 315 at length 3, or 932 / 1.25 - 617 = 129 at length 4.
    assert detector.code_for(1.3e-9, (3, 100), 1.0e-9, RATIO) == (4, 129)
    # 0.8 times fine 20 is code -107 at length 3, or 509.6 * 1.25 - 617 = 20 at length 2.
    assert detector.code_for(0.8e-9, (3, 20), 1.0e-9, RATIO) == (2, 20)


def test_code_for_out_of_range_fails():
    with pytest.raises(detector.BenchError):
        detector.code_for(20e-9, (8, 100), 1.0e-9, RATIO)
    with pytest.raises(detector.BenchError):
        detector.code_for(1e-9, (3, 100), 0.0, RATIO)
    with pytest.raises(detector.BenchError):
        detector.code_for(1e-9, (3, 100), 1e-9, 0.9)


def test_tap_ratio_from_the_extremes():
    # Eight lengths of 1.25 and the fine span of 872 / 617 from the shortest code.
    longest = 0.8e-9 * 1.25 ** 8 * 872 / 617
    assert detector.tap_ratio(longest, 0.8e-9) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(detector.BenchError):
        detector.tap_ratio(0.8e-9, longest)


# LANDING

def test_moves_follow_the_delay_through_a_length_hop():
    # Length 3 at fine 70 is 1.25 * 687 / 856 = 1.003 times length 2 at fine 239.
    codes = [(2, 230), (2, 239), (3, 70), (3, 69), (3, 69)]
    assert detector.moves(codes, RATIO) == [1, 1, -1, 0]


def test_landed_needs_a_turn_of_direction():
    assert not detector.landed([1, 1, 1])
    assert not detector.landed([-1, 0, -1])
    assert detector.landed([1, 1, -1])
    assert detector.landed([-1, 0, 1])
    assert not detector.landed([])


# COMMANDS AND ANSWERS

def test_load_commands_set_each_bit():
    commands = detector.load_commands({"a": (5, 130), "b": (0, 1)}, 1.8)
    high = sorted(command for command in commands if command.endswith("= 1.8"))
    assert high == sorted(["alter vload_len_a0 dc = 1.8", "alter vload_len_a2 dc = 1.8",
                           "alter vload_fine_a1 dc = 1.8", "alter vload_fine_a7 dc = 1.8",
                           "alter vload_fine_b0 dc = 1.8"])
    assert len(commands) == 24


def test_load_commands_refuse_a_code_too_wide():
    with pytest.raises(detector.BenchError):
        detector.load_commands({"a": (16, 0), "b": (0, 0)}, 1.8)
    with pytest.raises(detector.BenchError):
        detector.load_commands({"a": (0, 256), "b": (0, 0)}, 1.8)


def test_parse_values_in_the_asked_order():
    answer = ["ngspice 12 -> print v(x)[length(time)-1] time[length(time)-1]\n",
              "time[length(time)-1] = 2.5e-09\n", "v(x)[length(time)-1] = 1.79\n"]
    assert detector.parse_values(answer, ["v(x)[length(time)-1]", "time[length(time)-1]"]) == [1.79, 2.5e-9]


@pytest.mark.parametrize("answer", [[], ["v(x) = \n"], ["v(x) = high\n"], ["v(y) = 1.0\n"]])
def test_parse_values_missing_or_garbled_fails(answer):
    with pytest.raises(detector.BenchError):
        detector.parse_values(answer, ["v(x)"])


# RECORD

def record_waves(delay_ns, late_from_ns, stop_ns=30.0, step_ns=0.005, period_ns=1.25):
    """ph0, a line launched every two periods with its output and late, and a ramp of vtile."""
    time = np.arange(0.0, stop_ns, step_ns) * 1e-9
    ns = time * 1e9
    ph0 = 1.8 * (((ns - 1.0) % period_ns) < period_ns / 2) * (ns >= 1.0)
    launches = np.arange(1.0, stop_ns, 2 * period_ns)

    def toggled(offset):
        level = np.zeros_like(ns)
        for k, edge in enumerate(launches):
            level += (1 if k % 2 == 0 else -1) * np.clip((ns - edge - offset) / 0.02 + 0.5, 0, 1)
        return 1.8 * level

    late = 1.8 * (ns >= late_from_ns)
    waves = {"time": time, "v(ph0)": ph0, "v(vtile)": 1.8 * (1 - 0.0005 * ns)}
    for line in ("a", "b"):
        waves["v(launch_%s)" % line] = toggled(0.1)
        waves["v(dl_out_%s)" % line] = toggled(delay_ns)
        waves["v(late_%s)" % line] = late
        waves["v(thr_on_%s)" % line] = np.zeros_like(ns)
    return waves


def test_record_gives_delays_and_droop():
    env = {"vdd": 1.8, "vtile": 1.8, "tclk": 1.25e-9}
    record = detector.Record(record_waves(1.2, 100.0), env)
    edges, delays = record.delays("a", 5e-9, 15e-9)
    assert delays * 1e9 == pytest.approx(np.full(delays.size, 1.2), abs=5e-3)
    assert edges.size == 4
    assert record.droop(np.array([10e-9])) == pytest.approx([0.5])


def test_record_reads_late_launches():
    env = {"vdd": 1.8, "vtile": 1.8, "tclk": 1.25e-9}
    # late holds from 16.2 ns, the decision on the edge at 16.0 ns, read before 17.25 ns.
    record = detector.Record(record_waves(1.2, 16.2), env)
    edges = record.launches_between("a", 5e-9, 25e-9)
    reads = detector.trip.launch_reads(record.reads["a"], edges)
    first = record.rises[edges][np.flatnonzero(reads)[0]]
    assert first * 1e9 == pytest.approx(13.5, abs=0.01)


def test_record_without_a_wave_fails():
    env = {"vdd": 1.8, "vtile": 1.8, "tclk": 1.25e-9}
    waves = record_waves(1.2, 100.0)
    del waves["v(late_b)"]
    with pytest.raises(detector.WaveformError):
        detector.Record(waves, env)


def test_next_code_steps_one_fine_code():
    assert detector.Bench.next_code((3, 100), True) == (3, 99)
    assert detector.Bench.next_code((3, 100), False) == (3, 101)
    assert detector.Bench.next_code((3, 0), True) == (3, 0)
