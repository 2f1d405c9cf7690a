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


# DECISION ESTIMATE

def test_decision_estimate_keeps_the_prior_inside_its_bounds():
    gap = 2e-12
    assert detector.decision_estimate(-np.inf, np.inf, 1.34e-9, gap) == 1.34e-9
    # An early reading above the prior moves it to a gap past the bound, a late one below it likewise.
    assert detector.decision_estimate(1.35e-9, np.inf, 1.34e-9, gap) == pytest.approx(1.352e-9)
    assert detector.decision_estimate(-np.inf, 1.33e-9, 1.34e-9, gap) == pytest.approx(1.328e-9)
    # Bounds wide apart leave the prior, bounds closer than two gaps give their middle.
    assert detector.decision_estimate(1.30e-9, 1.40e-9, 1.34e-9, gap) == pytest.approx(1.34e-9)
    assert detector.decision_estimate(1.335e-9, 1.338e-9, 1.30e-9, gap) == pytest.approx(1.3365e-9)
    # Bounds that cross, from readings near the decision, give their middle.
    assert detector.decision_estimate(1.338e-9, 1.336e-9, 1.30e-9, gap) == pytest.approx(1.337e-9)


def test_code_distance_and_scaling_in_both_directions():
    assert detector.code_distance((3, 100), (3, 110), RATIO) == pytest.approx(10.0)
    assert detector.code_distance((3, 110), (3, 100), RATIO) == pytest.approx(-10.0)
    assert detector.code_distance((2, 239), (3, 70), RATIO) == pytest.approx((1.25 * 687 / 856 - 1) * 856)
    # Length 3 at fine 70 is 1.25 * 687 / 856 of length 2 at fine 239.
    assert detector.scaled(1e-9, (2, 239), (3, 70), RATIO) == pytest.approx(1e-9 * 1.25 * 687 / 856)


def test_fine_base_from_delays_at_one_length():
    # A delay going as 680 + fine at length 1, both orders, and pairs too close or at two lengths left out.
    pairs = [((1, 100), 780e-12), ((1, 140), 820e-12), ((2, 100), 1e-9), ((1, 105), 785e-12)]
    assert detector.fine_base(pairs) == pytest.approx(680.0)
    assert detector.fine_base(list(reversed(pairs))) == pytest.approx(680.0)
    assert detector.fine_base([((1, 100), 780e-12), ((1, 105), 785e-12), ((2, 140), 820e-12)]) is None
    assert detector.fine_base([]) is None


def test_code_for_with_a_measured_base():
    # 1.05 times the delay at fine 100 with a base of 680 is 780 * 1.05 - 680 = 139, and 617 gives 135.85.
    assert detector.code_for(1.05e-9, (1, 100), 1.0e-9, RATIO, 680.0) == (1, 139)
    assert detector.code_for(1.05e-9, (1, 100), 1.0e-9, RATIO) == (1, 136)


# REFERENCE EDGES

def test_reference_events_start_and_turns():
    lines = detector.reference_events(1e-9, 30e-9).splitlines()
    rises = [float(line.split()[0]) * 1e9 for line in lines if line.endswith("1s")]
    falls = [float(line.split()[0]) * 1e9 for line in lines if line.endswith("0s")][1:]
    assert rises[:3] == pytest.approx([0.25, 0.5, 0.75])
    # The first turn starts a quarter period before the second rising edge of ph0, at 2.75 ns.
    assert rises[3:13] == pytest.approx([2.75 + offset for offset in detector.TURN_EDGES])
    assert rises[13] == pytest.approx(2.75 + detector.TURN)
    assert len(rises) % 10 == 3 and rises[-10] < 30 <= rises[-10] + detector.TURN
    assert falls == pytest.approx([rise + detector.REFERENCE_HIGH for rise in rises])
    assert np.all(np.diff(sorted(rises + falls)) > 0)


def test_reference_grids_start_a_period_apart():
    first = [float(line.split()[0]) for line in detector.reference_events(1e-9, 30e-9, 0).splitlines()]
    third = [float(line.split()[0]) for line in detector.reference_events(1e-9, 30e-9, 2).splitlines()]
    assert third[:7] == pytest.approx(first[:7])
    # Grid 2 starts its turns two periods after grid 0, at 4.75 ns.
    assert third[7] == pytest.approx(4.75e-9)
    assert third[7:27] == pytest.approx([time + 2e-9 for time in first[7:27]])


def test_next_launch_alternates_between_the_lines():
    bench = detector.Bench.__new__(detector.Bench)
    bench.tclk, bench.launch_phase = 1e-9, 2.03
    # Line A launches on the edges 2.03 + 2k periods, line B on those between.
    assert bench.next_launch("a", 5.0e-9) == pytest.approx(6.03e-9)
    assert bench.next_launch("b", 5.0e-9) == pytest.approx(5.03e-9)
    assert bench.next_launch("b", 5.03e-9) == pytest.approx(5.03e-9)
    assert bench.next_launch("a", 6.1e-9) == pytest.approx(8.03e-9)


# RAMP TRIPS

def test_ramp_trip_takes_the_first_late_launch_and_the_older_edge_bound():
    launches = [(2.0, 1, False), (2.1, -1, False), (2.2, 1, False), (2.3, -1, True), (2.4, 1, True)]
    assert detector.ramp_trip(launches, 2) == pytest.approx((2.3, 2.1))
    swapped = [(2.0, -1, False), (2.1, 1, False), (2.2, -1, False), (2.3, 1, True)]
    assert detector.ramp_trip(swapped, 2) == pytest.approx((2.3, 2.1))


def test_ramp_trip_restarts_on_an_early_late_reading():
    assert detector.ramp_trip([(2.0, 1, False), (2.1, -1, True)], 2) == (None, 2.1)
    assert detector.ramp_trip([(2.0, 1, True)], 2) == (None, 2.0)


def test_ramp_trip_without_a_late_launch_or_an_edge_read_early():
    assert detector.ramp_trip([(2.0, 1, False), (2.1, -1, False)], 2) == (None, None)
    assert detector.ramp_trip([], 2) == (None, None)
    found, lower = detector.ramp_trip([(2.0, 1, False), (2.1, 1, False), (2.2, 1, True)], 2)
    assert found == pytest.approx(2.2) and lower == -np.inf


# RECORD

ENV = {"vdd": 1.8, "vtile": 1.8, "tclk": 1.25e-9}


def record_waves(delay_ns, late_from_ns, stop_ns=30.0, step_ns=0.005, period_ns=1.25, clock_delay_ns=0.09):
    """ph0, a line launched every two periods with its output and late, and a ramp of vtile."""
    time = np.arange(0.0, stop_ns, step_ns) * 1e-9
    ns = time * 1e9
    ph0 = 1.8 * (((ns - 1.0) % period_ns) < period_ns / 2) * (ns >= 1.0)
    clock = 1.8 * (((ns - 1.0 - clock_delay_ns) % period_ns) < period_ns / 2) * (ns >= 1.0 + clock_delay_ns)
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
        waves["v(xsense_%s.clk_d)" % line] = clock
    return waves


def test_record_table_gives_delays_and_directions():
    record = detector.Record(record_waves(1.2, 100.0), ENV)
    rows = record.table("a", 5e-9)
    assert len(rows) >= 6
    starts = np.array([row[0] for row in rows]) * 1e9
    # Launches on every other edge from 1 ns, the first after 5 ns at 6 ns, alternating edges.
    assert starts[:3] == pytest.approx([6.0, 8.5, 11.0], abs=0.01)
    assert [row[1] for row in rows[:2]] in ([1, -1], [-1, 1])
    assert np.array([row[2] for row in rows]) * 1e9 == pytest.approx(np.full(len(rows), 1.2), abs=5e-3)
    assert not any(row[3] for row in rows) and not any(row[4] for row in rows[:-1])
    assert record.droop(np.array([10e-9])) == pytest.approx([0.5])


def test_record_table_reads_late_launches_before_the_next_edge():
    # Launches lie on 1, 3.5, 6 ... ns. late rises at 16.2 ns, on the decision
    # on the edge at 16.0 ns, which is the second reading of the launch at 13.5
    # ns, and stays high for the first reading of the launch at 16.0 ns.
    record = detector.Record(record_waves(1.2, 16.2), ENV)
    rows = {round(row[0] * 1e9, 2): row for row in record.table("a", 0.0)}
    assert rows[13.5][4] and not rows[13.5][3]
    assert rows[16.0][3] and rows[16.0][4]
    assert not rows[11.0][3] and not rows[11.0][4]
    # A decision 0.9 periods after its edge still counts for that edge.
    record = detector.Record(record_waves(1.2, 14.75 + 0.9 * 1.25), ENV)
    rows = {round(row[0] * 1e9, 2): row for row in record.table("a", 0.0)}
    assert rows[13.5][3] and not rows[11.0][4]


def test_record_table_without_readings_takes_launches_whose_output_is_in():
    # The record stops at 10.2 ns: the launch at 8.5 ns has its output in at 9.7 ns, but
    # its first reading, the decision on the edge at 9.75 ns, is not made yet.
    waves = {name: values[:int(10.2 / 0.005)] for name, values in record_waves(1.2, 100.0).items()}
    record = detector.Record(waves, ENV)
    starts = [round(row[0] * 1e9, 2) for row in record.table("a", 0.0, read=False)]
    assert starts == [1.0, 3.5, 6.0, 8.5]
    assert all(row[3] is None for row in record.table("a", 0.0, read=False))
    assert [round(row[0] * 1e9, 2) for row in record.table("a", 0.0)] == [1.0, 3.5, 6.0]


def test_record_clock_delay():
    record = detector.Record(record_waves(1.2, 100.0, clock_delay_ns=0.09), ENV)
    assert record.clock_delay("a") * 1e9 == pytest.approx(0.09, abs=0.006)
    record = detector.Record(record_waves(1.2, 100.0, clock_delay_ns=0.18), ENV)
    assert record.clock_delay("b") * 1e9 == pytest.approx(0.18, abs=0.006)


def test_record_without_a_wave_fails():
    waves = record_waves(1.2, 100.0)
    del waves["v(late_b)"]
    with pytest.raises(detector.WaveformError):
        detector.Record(waves, ENV)
