import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402

T = 1.25e-9


# HELPERS

def table(added_low=40e-12, lag=0.0):
    """A line whose delay is 1 ns at length 0 and 1.2 times more a length, with a fine span of 40%."""
    bottom = 1e-9 * 1.2 ** np.arange(9)
    return {"points": (bottom, bottom * 1.2, bottom * 1.4), "lag": lag,
            "added": {0: np.zeros(9), 2: np.full(9, added_low), 4: np.full(9, 2.2 * added_low)},
            "sensitivity": np.full(9, 1.4)}


# START CODES

def test_lock_at_the_first_length_that_reaches_the_period():
    # Length 0 runs from 1.2 ns at code 127 to 1.4 ns at 255, so 1.25 ns lies
    # 32 codes above 127.
    assert detector.expected_lock(table(), 0, T) == (0, 159)


def test_sense_lag_moves_the_target():
    assert detector.expected_lock(table(lag=0.2e-9), 0, T) == (0, 223)
    assert detector.expected_lock(table(lag=0.4e-9), 0, T) == (1, 133)


def test_threshold_lowers_the_code():
    length, fine = detector.expected_lock(table(), 2, T)
    assert length == 0 and fine == 127 + int(np.ceil(128 * (1.21 - 1.2) / 0.2))


def test_threshold_that_runs_the_fine_code_out_takes_the_shorter_length():
    # Half the lag puts the target at 1.41 ns, which locks at length 1. Code 4
    # adds 0.22 ns, which leaves 1.19 ns, below length 1's shortest delay.
    assert detector.expected_lock(table(lag=0.32e-9, added_low=0.1e-9), 0, T) == (1, 112)
    assert detector.expected_lock(table(lag=0.32e-9, added_low=0.1e-9), 4, T) == (0, 121)


def test_no_length_reaching_the_period_fails():
    with pytest.raises(detector.BenchError):
        detector.expected_lock(table(), 0, 20e-9)


def test_missing_delay_fails():
    broken = table()
    broken["points"][1][0] = np.nan
    with pytest.raises(detector.BenchError):
        detector.expected_lock(broken, 0, T)


# SHORTER LENGTH AND RAMP

def test_shorter_length_read_only_near_the_period():
    # Length 1 tops out at 1.2 * 1.4 = 1.68 ns, length 2 at 2.016 ns.
    assert detector.shorter_needs_check(table(), 2, 1.75e-9)
    assert not detector.shorter_needs_check(table(), 2, 2.0e-9)
    assert not detector.shorter_needs_check(table(), 0, T)


def test_ramp_code_from_fine_step_and_sensitivity():
    # Length 0 spans 400 ps over 255 codes, 0.1255% of 1.25 ns a code, and
    # over a sensitivity of 1.4 that is 0.0896% of droop, 1.79 droop steps.
    assert detector.ramp_code(table(), 0, T) == 115
    assert detector.ramp_code(table(lag=1.25e-9), 0, T) == 57


def test_shorter_scale_is_the_ratio_of_fine_steps():
    # Each length spans 1.2 times the fine range of the one below.
    assert detector.shorter_scale(table(), 3) == 77


def test_ramp_code_without_sensitivity_fails():
    broken = table()
    broken["sensitivity"][0] = np.nan
    with pytest.raises(detector.BenchError):
        detector.ramp_code(broken, 0, T)


# SETUP COMMANDS

def test_alter_commands_set_each_one_bit():
    values = {"lock_len": 5, "lock_fine": 130, "thr2_len": 0, "thr2_fine": 0, "thr4_len": 0, "thr4_fine": 0,
              "ramp_code": 0, "check_shorter": 0, "shorter_scale": 0, "shorter_ramp": 0, "go": 1, "droop30": 0, "thr2_relative": 0,
              "thr4_relative": 1}
    commands = detector.alter_commands(values, 1.8)
    assert sorted(commands) == sorted(["alter vset_lock_len0 dc = 1.8", "alter vset_lock_len2 dc = 1.8",
                                       "alter vset_lock_fine1 dc = 1.8", "alter vset_lock_fine7 dc = 1.8",
                                       "alter vset_go dc = 1.8", "alter vset_thr4_relative dc = 1.8"])


def test_alter_commands_refuse_a_value_too_wide():
    values = {"lock_len": 16, "lock_fine": 0, "thr2_len": 0, "thr2_fine": 0, "thr4_len": 0, "thr4_fine": 0,
              "ramp_code": 0, "check_shorter": 0, "shorter_scale": 0, "shorter_ramp": 0, "go": 1, "droop30": 0, "thr2_relative": 0,
              "thr4_relative": 0}
    with pytest.raises(detector.BenchError):
        detector.alter_commands(values, 1.8)


# WAVEFORM FILE

def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8 0.3\n")
    with pytest.raises(detector.BenchError):
        detector.read_waves(path)
    with pytest.raises(detector.BenchError):
        detector.read_waves(tmp_path / "missing.dat")
