import ast
import concurrent.futures
import copy
import os
import pathlib
import xml.etree.ElementTree as ElementTree

from cocotb_tools import runner as cocotb_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "wale_lock.sv", ROOT / "rtl" / "wale_logic.sv"]
TOP = "wale_logic"

# Flops power up at random values from a fixed seed, so reset has to clear them.
POWER_UP = ["+verilator+rand+reset+2", "+verilator+seed+7"]
COCOTB_SEED = 7

# The cases share one bench, each starting from the state the case before it
# left. The second worker runs the two corner recals after a calibration of
# its own, whose row is checked but not counted again; the first runs the
# rest in their order.
OPENING_CASE = "reset_and_calibration"
SECOND_WORKER = ["recal_while_running", "gain_at_corners"]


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


def case_names():
    """The cases of logic_cases.py in their order, every coroutine under the case decorator."""
    tree = ast.parse((ROOT / "benches" / "logic_cases.py").read_text())
    names = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
             and any(isinstance(mark, ast.Name) and mark.id == "case" for mark in node.decorator_list)]
    if not names:
        raise RunnerError("no case found in logic_cases.py")
    return names


def worker_cases(names):
    """Cases of each worker, in the order of the file."""
    missing = [name for name in [OPENING_CASE] + SECOND_WORKER if name not in names]
    if missing:
        raise RunnerError("cases %s are not in logic_cases.py" % missing)
    first = [name for name in names if name not in SECOND_WORKER]
    second = [name for name in names if name == OPENING_CASE or name in SECOND_WORKER]
    return [first, second]


def run_cases(simulator, test_dir, environment, cases):
    """One worker: its own folder, traces and results, on the shared build."""
    test_dir = pathlib.Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    try:
        simulator.test(hdl_toplevel=TOP, test_module="logic_cases", test_dir=str(test_dir),
                       results_xml=str(results), extra_env=dict(environment, WALE_LOGIC_TRACE=str(test_dir)),
                       testcase=cases, seed=COCOTB_SEED, plusargs=POWER_UP, log_file=str(test_dir / "cases.log"))
    except (SystemExit, Exception) as error:
        raise RunnerError("cocotb run failed (%s), see %s/cases.log" % (error, test_dir)) from None
    return read_results(results, cases)


def run(params_path, build_dir, vtile, cases=None):
    """Build the logic, run the cases around the model and return (case, passed, message) rows.

    Named cases run in one worker. Otherwise every case runs, split over two workers.
    """
    build_dir = pathlib.Path(build_dir).resolve()
    simulator = build(build_dir)
    environment = {
        "WALE_LOGIC_PARAMS": str(pathlib.Path(params_path).resolve()),
        "SIGNOFF_VTILE": "%g" % vtile,
        "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    if cases is not None:
        return run_cases(simulator, build_dir / "cases", environment, list(cases))

    names = case_names()
    split = worker_cases(names)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(split)) as pool:
        # The runner keeps the state of its last test, so each worker takes a copy of the built one.
        jobs = [pool.submit(run_cases, copy.deepcopy(simulator), build_dir / ("worker%d" % index), environment, chosen)
                for index, chosen in enumerate(split, 1)]
        results = [job.result() for job in jobs]
    return merge_rows(names, *results)


def merge_rows(names, first, second):
    """One row a case in the order of the file.

    The second worker's opening calibration is not counted again, but where it
    fails its cases ran from a wrong state, so it stands as a failed row of its own.
    """
    rows = {name: (passed, message) for name, passed, message in first}
    for name, passed, message in second:
        if name != OPENING_CASE:
            rows[name] = (passed, message)
        elif not passed:
            rows["%s (second worker)" % name] = (False, message)
    order = names + sorted(set(rows) - set(names))
    return [(name,) + rows[name] for name in order if name in rows]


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
