import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "detector_control_tb.sv", ROOT / "benches" / "detector_control.sv"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    image = tmp_path_factory.mktemp("detector_control") / "tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(image, **options):
    arguments = ["+%s=%d" % (name, value) for name, value in options.items()]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    done = re.search(r"^done 1 fail (\d+) edges (\d+)$", text, re.M)
    assert done, text
    lock = re.search(r"^lock (\d+) (\d+)$", text, re.M)
    trim = re.search(r"^trim (\d+)$", text, re.M)
    relocks = {int(level): int(code) for level, code in re.findall(r"^relock (\d) (\d+)$", text, re.M)}
    return {"fail": int(done.group(1)), "edges": int(done.group(2)),
            "lock": tuple(int(value) for value in lock.groups()), "trim": int(trim.group(1)), "relocks": relocks}


# LOCK AND RELOCK

def test_exact_estimate_finds_the_lock_and_both_relocks(compiled):
    found = run(compiled)
    assert found["fail"] == 0
    assert found["lock"] == (2, 122)
    assert found["relocks"] == {1: 98, 2: 74}


def test_estimate_above_the_window_still_finds_the_lock(compiled):
    exact = run(compiled)
    found = run(compiled, fine=160)
    assert found["lock"] == (2, 122)
    assert found["edges"] > exact["edges"]


def test_lock_below_the_top_bit_carry_is_taken(compiled):
    # With nine codes lost at the carry, codes 122 to 127 and 131 upward read
    # late. The DLL stepping upward stops at 122.
    found = run(compiled, fine=134, carry=9)
    assert found["lock"] == (2, 122)


def test_shorter_length_read_first(compiled):
    checked = run(compiled, lock=4 * 256 + 254, len=5, fine=140, check=1)
    unchecked = run(compiled, lock=4 * 256 + 254, len=5, fine=140, check=0)
    assert checked["lock"] == unchecked["lock"] == (4, 254)
    assert checked["edges"] < unchecked["edges"]


# TRIM

def test_slower_detect_line_takes_a_lower_trim(compiled):
    assert run(compiled)["trim"] == 16
    assert run(compiled, mismatch=6)["trim"] == 10


def test_trim_stops_at_the_top_code(compiled):
    assert run(compiled, mismatch=-30)["trim"] == 31
