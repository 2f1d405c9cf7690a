import os
import pathlib
import xml.etree.ElementTree as ElementTree

from cocotb_tools import runner as cocotb_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "wale_lock.sv", ROOT / "rtl" / "wale_logic.sv"]
TOP = "wale_logic"

# Flops power up at random values from a fixed seed, so reset has to clear them.
POWER_UP = ["+verilator+rand+reset+2", "+verilator+seed+7"]


class RunnerError(RuntimeError):
    pass


def sources():
    """The logic's own files, every module a file under rtl/ except the d_cosim wrappers."""
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if ROOT / "rtl" / "wale_logic.sv" not in found:
        raise RunnerError("rtl/wale_logic.sv is missing")
    return found


def build(build_dir):
    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)

    # Build with one make job, because the machine is shared by parallel runs.
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    simulator = cocotb_runner.get_runner("verilator")
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=str(build_dir), always=True,
                        build_args=["-Wno-fatal", "--x-assign", "unique", "--x-initial", "unique"],
                        timescale=("1ns", "1ps"), log_file=str(build_dir / "build.log"))
    except (SystemExit, Exception) as error:
        raise RunnerError("Verilator build of %s failed (%s), see %s" % (TOP, error, build_dir / "build.log")) from None
    if not (pathlib.Path(build_dir) / TOP).exists():
        raise RunnerError("Verilator left no %s executable in %s" % (TOP, build_dir))
    return simulator


def run(params_path, build_dir, vtile, cases=None):
    """Build the logic, run the cases around the model and return (case, passed, message) rows."""
    build_dir = pathlib.Path(build_dir).resolve()
    simulator = build(build_dir)
    results = build_dir / "results.xml"
    if results.exists():
        results.unlink()
    environment = {
        "WALE_LOGIC_PARAMS": str(pathlib.Path(params_path).resolve()),
        "SIGNOFF_VTILE": "%g" % vtile,
        "WALE_LOGIC_TRACE": str(build_dir),
        "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    try:
        simulator.test(hdl_toplevel=TOP, test_module="logic_cases", test_dir=str(build_dir),
                       build_dir=str(build_dir), results_xml=str(results), extra_env=environment,
                       testcase=cases, plusargs=POWER_UP, log_file=str(build_dir / "cases.log"))
    except (SystemExit, Exception) as error:
        raise RunnerError("cocotb run failed (%s), see %s/cases.log" % (error, build_dir)) from None
    return read_results(results, cases)


def read_results(path, cases=None):
    path = pathlib.Path(path)
    if not path.exists():
        raise RunnerError("cocotb wrote no results (%s)" % path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RunnerError("garbled results file %s (%s)" % (path, error)) from None
    rows = []
    for case in tree.iter("testcase"):
        problems = [item.get("message") or (item.text or "").strip() for item in case
                    if item.tag in ("failure", "error")]
        skipped = any(item.tag == "skipped" for item in case)
        rows.append((case.get("name"), not problems and not skipped, "; ".join(problems) or ("skipped" if skipped else "")))
    if not rows:
        raise RunnerError("no case ran (%s)" % path)
    if cases is not None and sorted(name for name, _, _ in rows) != sorted(cases):
        raise RunnerError("cases run %s, asked for %s" % ([name for name, _, _ in rows], list(cases)))
    return rows
