import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic_unit_tb.sv"
SOURCES = sorted(path for path in (ROOT / "rtl").glob("wale_*.sv") if not path.stem.endswith("_cosim"))


def simulate(tmp_path, top="logic_unit_tb", **parameters):
    """Run a directed bench and return its printed lines."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    defines = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", top, *defines, "-o", "bench.vvp", str(BENCH), *map(str, SOURCES)],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True, timeout=600)
    return run.stdout.splitlines()


# The detector is linted at the product's read interval and at the shortest
# one a bench may take.
@pytest.mark.parametrize("top, extra, parameters", [
    ("wale_logic", [], []),
    ("wale_logic", [], ["-GREAD_INTERVAL=10"]),
    ("wale_detector", [], ["-GREAD_INTERVAL=10"]),
    ("wale_lock_cosim", ["lock_cosim"], []),
])
def test_verilator_lint_clean(top, extra, parameters):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    files = [*SOURCES, *(ROOT / "rtl" / f"wale_{name}.sv" for name in extra)]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", *parameters, "--top-module", top, *map(str, files)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def failures(lines):
    counts = [int(m.group(1)) for m in map(re.compile(r"failures = (\d+)").fullmatch, lines) if m]
    assert len(counts) == 1, "bench ended without its failure count"
    return counts[0], [line for line in lines if line.startswith("FAIL")]


# Start-up search, the window's cycles, turns, the postponement limit, a
# window dropped on the other line's reading, a load and a held step.
@pytest.mark.parametrize("interval", [10, 16])
def test_detector_windows(tmp_path, interval):
    lines = simulate(tmp_path, top="detector_unit_tb", READ_INTERVAL=interval)
    count, failed = failures(lines)
    assert count == 0, failed
    windows = [line.split()[1:] for line in lines if line.startswith("window ")]
    assert len(windows) == 1 and len(windows[0]) == interval
    assert windows[0][:7] == ["10111", "10001", "10001", "10001", "10001", "00111", "01001"]


def write_timing(lines):
    """Cycles from a ratio write to the load, the dispatch and the divider."""
    rows = [re.fullmatch(r"ratio write timing: load (-?\d+) dispatch (-?\d+) divider (-?\d+)", line) for line in lines]
    rows = [row for row in rows if row]
    assert len(rows) == 1, "bench ended without the ratio write timing"
    return tuple(int(value) for value in rows[0].groups())


# The code work takes the eight cycles from the one after the write edge,
# and the load and the dispatch share its last one, so the new codes are
# first seen one cycle after the dispatch strobe.
def test_full_sequence_with_recal(tmp_path):
    lines = simulate(tmp_path, FB_PHASE=3.0)
    count, failed = failures(lines)
    assert count == 0, failed
    load, dispatch, divider = write_timing(lines)
    assert (load, dispatch) == (8, 7)
    assert divider >= load


# Feedback edges early, near the falling reference edge, just after it and
# just before the next rising edge.
@pytest.mark.parametrize("phase", [0.2, 9.9, 10.3, 19.9])
def test_writes_at_feedback_phase(tmp_path, phase):
    lines = simulate(tmp_path, FB_PHASE=phase, RECAL=0)
    count, failed = failures(lines)
    assert count == 0, failed
    load, dispatch, _ = write_timing(lines)
    assert load == dispatch + 1


def test_ratios_no_band_reaches(tmp_path):
    lines = simulate(tmp_path, NARROW=1)
    count, failed = failures(lines)
    assert count == 0, failed
    rows = [line for line in lines if line.startswith("ratio ")]
    assert [row.split()[-1] for row in rows] == ["1", "1", "1"] + ["0"] * 6


# Code 4 (40.9 uA) is the nearest to the 42 uA target at 0.6/V. At 0.76/V the
# current must come down to code 9 (315 of 390 units), and at 0.3/V it runs
# out at the top code. At 0.4/V the bands' offsets from N fref spread the
# counts across the boundary between codes 13 and 14 (585 and 624 units),
# which are next to each other by current.
@pytest.mark.parametrize("gain, codes", [(0.76, {"9"}), (0.4, {"13", "14"}), (0.3, {"15"})])
def test_pump_code_follows_ring_gain(tmp_path, gain, codes):
    lines = simulate(tmp_path, GAIN=gain, CAL_ONLY=1)
    count, failed = failures(lines)
    assert count == 0, failed
    rows = [line.split() for line in lines if line.startswith("ratio ")]
    assert len(rows) == 9
    assert {row[row.index("icp") + 1] for row in rows} <= codes
