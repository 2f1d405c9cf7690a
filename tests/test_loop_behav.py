import os
import pathlib
import re
import subprocess
import sys

import pytest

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


def test_behavioural_deck_refuses_an_unknown_parameter(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_behav

    with pytest.raises(loop_behav.BenchError):
        loop_behav.fill_deck({"vdd": 1.8, "icp_upp": 42e-6}, tmp_path)
    loop_behav.fill_deck({"vdd": 1.71, "icp_up": 40e-6}, tmp_path)
    deck = (tmp_path / "deck.sp").read_text()
    assert ".param vdd=1.71 " in deck
    assert "icp_up=4e-05 " in deck
    assert "$ROOT" not in deck


def test_transistor_decks_take_every_value(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    env = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "dir": tmp_path}
    values = loop.top_values(3, 25e-9, 300e-9, 0.91, 0.9, step=-400e-12)
    deck = loop.fill_deck(loop.DECK_TOP, tmp_path / "top", values, env).read_text()
    assert ".include /corner/header.spice" in deck
    assert "ref_step=-4e-10 " in deck
    assert "band=3 " in deck
    assert "$SIGNOFF" not in deck and "$ROOT" not in deck and "$COSIM" not in deck
    with pytest.raises(loop.BenchError):
        loop.fill_deck(loop.DECK_SETTLING, tmp_path / "settling", values, env)
