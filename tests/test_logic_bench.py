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
