import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_behavioural_loop_locks_and_settles(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_behav.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # 2 ns start error at N = 16, then a 16 to 15 write
    assert 1.9 < found["start_error_ns"] < 2.1
    assert 0.3 < found["lock_time_us"] < 2.0
    assert abs(found["frequency_mhz"] - 800.0) < 0.8
    assert found["period_pp_ps"] < 5.0
    assert 0.3 < found["step_settle_us"] < 2.0
