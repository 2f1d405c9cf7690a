import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted(path for path in (ROOT / "rtl").glob("wale_*.sv") if not path.stem.endswith("_cosim"))
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


def liberty():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY
    if not path.is_file():
        pytest.fail(f"no Liberty file at {path}")
    return path


def synthesize(work):
    """Map wale_logic to the kit's cells and return Yosys's statistics."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    library = liberty()
    # The low-power isolation cells need a second supply, so they stay out.
    commands = [
        f"read_slang {' '.join(map(str, SOURCES))} --top wale_logic",
        "synth -top wale_logic -flatten",
        "check -assert",
        f"select -assert-none {LATCHES}",
        f"dfflibmap -liberty {library} -dont_use *lpflow*",
        f"abc -liberty {library} -dont_use *lpflow*",
        "opt_clean",
        "select -assert-none t:$_*",
        "select -assert-none t:sky130_fd_sc_hd__dl*",
        f"tee -q -o {work / 'stat.json'} stat -json -liberty {library}",
    ]
    # abc hangs where TERM is unset and TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    run = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", "; ".join(commands)],
                         cwd=work, env=env, capture_output=True, text=True, timeout=900)
    if run.returncode != 0:
        pytest.fail("Yosys failed:\n" + (run.stdout + run.stderr)[-3000:])
    return json.loads((work / "stat.json").read_text())


def test_logic_maps_without_latches(tmp_path):
    statistics = synthesize(tmp_path)
    top = statistics["modules"]["\\wale_logic"]
    cells = top["num_cells"]
    flops = sum(count for name, count in top["num_cells_by_type"].items() if "__df" in name)
    print(f"logic cells = {cells}, flip-flops = {flops}, area = {top['area']:.0f} um2")
    assert flops > 0
    assert cells > flops
    # The one-line logic with its trim mapped to 9,399 cells, and the two
    # lines must come in under it.
    assert cells <= 9399
