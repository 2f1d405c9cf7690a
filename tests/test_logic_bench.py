import pathlib
import sys

import pytest

from model.loop_model import plan_params

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic_runner  # noqa: E402


def test_invalid_ratio_case_passes(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    params = tmp_path / "params.json"
    plan_params().to_json(params)
    rows = logic_runner.run(params, tmp_path / "build", 1.8, cases=["invalid_ratio"])
    assert rows == [("invalid_ratio", True, "")]


def test_cases_split_over_two_workers():
    names = logic_runner.case_names()
    assert names[0] == "reset_and_calibration" and len(names) == len(set(names)) == 15
    first, second = logic_runner.worker_cases(names)
    assert second == ["reset_and_calibration", "recal_while_running", "gain_at_corners"]
    assert first == [name for name in names if name not in ("recal_while_running", "gain_at_corners")]
    assert sorted(set(first + second)) == sorted(names)
    with pytest.raises(logic_runner.RunnerError):
        logic_runner.worker_cases([name for name in names if name != "gain_at_corners"])


def test_worker_rows_merge_in_file_order():
    names = ["reset_and_calibration", "invalid_ratio", "recal_while_running", "gain_at_corners"]
    first = [("reset_and_calibration", True, ""), ("invalid_ratio", False, "err low")]
    second = [("reset_and_calibration", True, ""), ("recal_while_running", True, ""),
              ("gain_at_corners", False, "gain 0.828")]
    assert logic_runner.merge_rows(names, first, second) == [
        ("reset_and_calibration", True, ""), ("invalid_ratio", False, "err low"),
        ("recal_while_running", True, ""), ("gain_at_corners", False, "gain 0.828")]
    # A failed opening calibration in the second worker is a failure of its own.
    second[0] = ("reset_and_calibration", False, "no lock")
    rows = logic_runner.merge_rows(names, first, second)
    assert rows[0] == ("reset_and_calibration", True, "")
    assert rows[-1] == ("reset_and_calibration (second worker)", False, "no lock") and len(rows) == 5


def test_results_read_failures(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite name="logic_cases">'
                       '<testcase name="first"/>'
                       '<testcase name="second"><failure message="n took 24"/></testcase>'
                       '</testsuite></testsuites>')
    assert logic_runner.read_results(results) == [("first", True, ""), ("second", False, "n took 24")]


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>"])
def test_garbled_results_fail(tmp_path, text):
    results = tmp_path / "results.xml"
    results.write_text(text)
    with pytest.raises(logic_runner.RunnerError):
        logic_runner.read_results(results)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_runner.RunnerError):
        logic_runner.read_results(tmp_path / "results.xml")


# DETECTOR READINGS

import logic_cases  # noqa: E402


def line_history(changes, cycles=200, windows=()):
    """Records with line A's fine code stepped at the given cycles and thr_on high over the given spans."""
    history, fine = [], 128
    for cycle in range(cycles):
        if cycle in changes:
            fine += 1
        record = dict(len_a=3, fine_a=fine, len_b=3, fine_b=120, thr_on_a=0, thr_on_b=0)
        for name, start, stop in windows:
            if start <= cycle < stop:
                record["thr_on_" + name] = 1
        history.append(record)
    return history


def test_longest_gap_between_decisions():
    # Decisions every 16 cycles, then one 160 cycles later: nine turns postponed.
    assert logic_cases.longest_without_decision(line_history([16, 32, 48, 208], cycles=300)) == 160
    assert logic_cases.longest_without_decision(line_history([16, 32, 48])) == 16
    # The cycles from the first record to the first decision count too.
    assert logic_cases.longest_without_decision(line_history([150, 166, 182])) == 150
    # A change of line B alone counts as a decision.
    history = line_history([16, 32])
    history[150:] = [dict(record, fine_b=119) for record in history[150:]]
    assert logic_cases.longest_without_decision(history) == 118
    # No decision gives the whole run.
    assert logic_cases.longest_without_decision(line_history([])) == 200


def test_windows_open_where_thr_on_rises():
    history = line_history([], windows=[("a", 10, 14), ("b", 26, 30), ("a", 42, 46)])
    assert logic_cases.windows(history) == [(10, "a"), (26, "b"), (42, "a")]
    # A window already open at the first record is not one that opened.
    assert logic_cases.windows(history[11:]) == [(15, "b"), (31, "a")]
