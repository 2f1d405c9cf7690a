import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from model.deck import DeckError, fill_deck
from model.measure import sign_check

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

    with pytest.raises(DeckError):
        fill_deck(loop_behav.DECK, tmp_path / "deck.sp", {"vdd": 1.8, "icp_upp": 42e-6}, loop_behav.TOKENS)
    fill_deck(loop_behav.DECK, tmp_path / "deck.sp", {"vdd": 1.71, "icp_up": 40e-6}, loop_behav.TOKENS)
    deck = (tmp_path / "deck.sp").read_text()
    assert ".param vdd=1.71 " in deck
    assert "icp_up=4e-05 " in deck
    assert "$ROOT" not in deck


def test_transistor_decks_take_every_value(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    env = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "dir": tmp_path}
    values = loop.top_values(3, 25e-9, 300e-9, 0.91, 0.9, loop.line_values("ss_1v71_125c"),
                             steps=[(3, -400e-12), (6, 400e-12), (9, -400e-12)])
    deck = loop.deck_in(loop.DECK_TOP, tmp_path / "top", values, env).read_text()
    assert "len_a=0 fine_a=128 len_b=0 fine_b=128 thr=2 " in deck
    assert ".include /corner/header.spice" in deck
    assert "first_cycle=3 first_step=-4e-10 second_cycle=6 second_step=4e-10 third_cycle=9 third_step=-4e-10" in deck
    assert "band=3 " in deck
    assert "$SIGNOFF" not in deck and "$ROOT" not in deck and "$COSIM" not in deck
    with pytest.raises(DeckError):
        loop.deck_in(loop.DECK_SETTLING, tmp_path / "settling", values, env)


def test_transistor_deck_pads_and_checks_the_steps():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    lines = loop.line_values("tt")
    values = loop.top_values(2, 25e-9, 100e-9, 0.9, 0.9, lines)
    assert [values[name + "_cycle"] for name in loop.STEP_NAMES] == [1, 2, 3]
    assert all(values[name + "_step"] == 0 for name in loop.STEP_NAMES)
    values = loop.top_values(2, 25e-9, 100e-9, 0.9, 0.9, lines, steps=[(6, -400e-12)])
    assert (values["first_cycle"], values["first_step"], values["second_cycle"]) == (6, -400e-12, 7)
    for bad in ([(3, 1e-12), (3, 1e-12)], [(4, 1e-12), (2, 1e-12)], [(0, 1e-12)], [(2.5, 1e-12)],
                [(1, 0.0), (2, 0.0), (3, 0.0), (4, 0.0)]):
        with pytest.raises(loop.BenchError):
            loop.top_values(2, 25e-9, 100e-9, 0.9, 0.9, lines, steps=bad)
    with pytest.raises(loop.BenchError):
        loop.line_values("ss_1v60_125c")


def first_order_loop(start_error, steps, cycles, removed, up=1.0, down=1.0):
    """Phase error and charge of each cycle of a loop that removes a share of the error each cycle."""
    shifts = dict(steps)
    error, errors, charge = start_error, [], []
    for cycle in range(cycles):
        errors.append(error)
        charge.append((up if error > 0 else -down) * abs(error) * 1e3)
        error -= removed * charge[-1] / 1e3
        error -= shifts.get(cycle + 1, 0.0)
    return np.array(errors), np.array(charge)


@pytest.mark.parametrize("removed", [0.3, 0.5, 0.7])
def test_sign_stimulus_judges_five_cycles_of_each_sign(removed):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    errors, charge = first_order_loop(loop.SIGN_START_ERROR, loop.SIGN_STEPS, loop.SIGN_CYCLES, removed)
    wrong, late, early = sign_check(errors, charge, loop.SIGN_MIN_ERROR)
    assert wrong == 0
    assert min(late, early) >= loop.SIGN_MIN_CYCLES
    assert late + early == loop.SIGN_CYCLES

    # A dead down source leaves every early cycle uncorrected and wrong.
    errors, charge = first_order_loop(loop.SIGN_START_ERROR, loop.SIGN_STEPS, loop.SIGN_CYCLES, removed, down=0.0)
    wrong, late, early = sign_check(errors, charge, loop.SIGN_MIN_ERROR)
    assert early >= loop.SIGN_MIN_CYCLES
    assert wrong == early


def open_loop_log(nodes):
    lines = ["Circuit: * WALE closed loop", "", "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage", "----                                   -------",
             "vdda                                       1.8", "ref                                          0"]
    lines += ["xtop.xdiv.n%d%s%.6g" % (k, " " * 20, 0.001 * k) for k in range(nodes)]
    lines += ["xtop.xvco.tap0                         0.61", "xtop.vctrl                            0.885",
              "vdda#branch                   -0.000955183", "adac#branch_1_0                              0",
              "", "", "No. of Data Rows : 2918", "xtop.after.table                        1.0"]
    return "\n".join(lines) + "\n"


def test_operating_point_seeds_every_node_of_the_top_but_the_held_ones(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    log = tmp_path / "loop_top.log"
    log.write_text(open_loop_log(150))
    target = tmp_path / "operating_point.spice"
    loop.operating_point(log, target, {"xtop.xvco.tap0", "xtop.vctrl"})
    lines = [line for line in target.read_text().splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 150
    assert ".nodeset v(xtop.xdiv.n7)=0.007" in lines
    assert not any("tap0" in line or "vctrl" in line or "#" in line or "after" in line for line in lines)
    assert not any(line.startswith(".nodeset v(vdda)") or line.startswith(".nodeset v(ref)") for line in lines)


def test_operating_point_refuses_a_log_without_its_table(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    log = tmp_path / "loop_top.log"
    log.write_text(open_loop_log(150).replace("Initial Transient Solution", "Transient Solution"))
    with pytest.raises(loop.BenchError):
        loop.operating_point(log, tmp_path / "operating_point.spice", set())
    log.write_text(open_loop_log(20))
    with pytest.raises(loop.BenchError):
        loop.operating_point(log, tmp_path / "operating_point.spice", set())
