import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

VDD = 1.8


# HELPERS

def square_wave(period, stop, step=2e-12):
    t = np.arange(0.0, stop, step)
    return t, np.where((t % period) < period / 2, VDD, 0.0)


def write_band(folder, band, period, prefix=""):
    stop = sum(vco.step_lengths(vco.EDGE_POINTS)) * 1e-9
    t, v = square_wave(period, stop)
    np.savetxt(folder / ("%sband%02d.txt" % (prefix, band)), np.column_stack([t, v]))


def edge_table(tops):
    # 0.4 V at 0.6 of the top and 1.2 V at 0.95 of it
    return np.array([[0.6 * top, 0.95 * top, top] for top in tops])


# BANDS FOR THE MIDDLE POINTS

def test_middle_bands_known_answer():
    # At 800 MHz band 1 reads 0.4 + 0.8 * (800 - 600) / (950 - 600) = 0.857 V and
    # band 0 reads 0.4 + 0.8 * (800 - 660) / (1045 - 660) = 0.691 V, 0.166 V further out.
    edges = edge_table([1100, 1000, 700] + [600] * 13)
    assert vco.middle_bands(edges, 800.0) == [1]


def test_middle_bands_keeps_a_close_second():
    # Band 0 reads 0.857 V and band 1 0.4 + 0.8 * 240 / 360 = 0.933 V, 0.01 V apart.
    edges = edge_table([1000] + [600] * 15)
    edges[1] = [560, 920, 960]
    assert vco.middle_bands(edges, 800.0) == [0, 1]


def test_middle_bands_either_order():
    edges = edge_table([1100, 1000] + [600] * 14)
    swapped = edges[[1, 0] + list(range(2, 16))]
    assert vco.middle_bands(edges, 800.0) == [1]
    assert vco.middle_bands(swapped, 800.0) == [0]


def test_middle_bands_none_holds_the_target():
    assert vco.middle_bands(edge_table([700] * 16), 800.0) == []


# STEP CHAIN

def test_chained_steps_known_answer(tmp_path):
    # Band 0 runs at 1 ns in its last window, so band 1 gets 1000 / 50 = 20 ps.
    write_band(tmp_path, 0, 1.0e-9)
    write_band(tmp_path, 1, 1.6e-9)
    steps = vco.chained_steps([0, 1, 2], vco.EDGE_POINTS, tmp_path, VDD)
    assert steps[0] == vco.FIRST_MAX_STEP_PS
    assert steps[1] == pytest.approx(20.0, abs=0.05)
    assert steps[2] == pytest.approx(32.0, abs=0.05)


def test_chained_steps_missing_band_fails(tmp_path):
    write_band(tmp_path, 0, 1.0e-9)
    with pytest.raises(OSError):
        vco.chained_steps([0, 1, 2], vco.EDGE_POINTS, tmp_path, VDD)


def test_chained_steps_without_a_cycle_fails(tmp_path):
    t = np.arange(0.0, 70e-9, 2e-12)
    np.savetxt(tmp_path / "band00.txt", np.column_stack([t, np.zeros(t.size)]))
    with pytest.raises(vco.BenchError):
        vco.chained_steps([0, 1], vco.EDGE_POINTS, tmp_path, VDD)


# DECKS

def deck_text(tmp_path, monkeypatch, run, name):
    """Writes a deck through run() with ngspice stopped, and returns its text."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")

    def stop(deck, log):
        raise RuntimeError("deck written")

    monkeypatch.setattr(vco, "run_ngspice", stop)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError):
        run(header, tmp_path / "cells.spice")
    return (tmp_path / ("%s.sp" % name)).read_text()


def written_deck(tmp_path, monkeypatch, **options):
    def run(header, cells):
        vco.tuning([3, 4], [0.6, 0.9, 1.2], tmp_path, header, cells, **options)
    return deck_text(tmp_path, monkeypatch, run, options.get("name", "tuning"))


def test_tuning_deck_chains_its_steps(tmp_path, monkeypatch):
    text = written_deck(tmp_path, monkeypatch)
    assert "let maxstep = 12p" in text
    assert text.count("meas tran edge_first") == 2
    assert "wrdata band03.txt" in text


def test_tuning_deck_with_given_steps(tmp_path, monkeypatch):
    text = written_deck(tmp_path, monkeypatch, name="middle", steps_ps={3: 21.5, 4: 23.25})
    assert "let maxstep = 21.5p" in text and "let maxstep = 23.25p" in text
    assert "meas tran" not in text
    assert "wrdata middle_band04.txt" in text


def test_power_deck_loads_ph0_as_the_top(tmp_path, monkeypatch):
    text = deck_text(tmp_path, monkeypatch,
                     lambda header, cells: vco.ring_power(1, 0.9, tmp_path, header, cells), "power")
    assert "XEXTRA" not in text
    assert text.count("ph0 vddl vddl") == 2 and "CPH0_ROUTE ph0 vssa 20f" in text
    tuning = written_deck(tmp_path, monkeypatch)
    assert tuning.count("sky130_fd_sc_hd__inv_4") == 3 and "CPH0_ROUTE" not in tuning
