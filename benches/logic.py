#!/usr/bin/env python3
import os
import pathlib
import resource
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_runner  # noqa: E402

TOOLS = ("verilator", "iverilog", "vvp", "ngspice", "make")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VTILE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    absent = [tool for tool in TOOLS if shutil.which(tool) is None]
    if absent:
        raise BenchError("missing tools: " + ", ".join(absent))
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VTILE"])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    run_dir, vtile = environment()
    started = time.time()

    # BLOCK PARAMETERS
    from model import blocks
    params = blocks.measure_params()
    params_path = run_dir / "params.json"
    params.to_json(params_path)
    print("block parameters from %s in %.0f s, %.2f CPU minutes" % (params.source, time.time() - started,
                                                                   cpu_seconds() / 60), file=sys.stderr)

    # CASES AROUND THE MODEL
    rows = logic_runner.run(params_path, run_dir / "cocotb", vtile)
    for name, passed, message in rows:
        print("case %-26s %s %s" % (name, "pass" if passed else "FAIL", message.splitlines()[0] if message else ""),
              file=sys.stderr)

    # RESET IN ICARUS
    import logic_reset
    unknown = logic_reset.unknown_outputs()

    print("cases = %d" % len(rows))
    print("failures = %d" % sum(not passed for _, passed, _ in rows))
    print("reset_unknown_outputs = %d" % unknown)
    print("cpu_minutes = %.2f" % (cpu_seconds() / 60))
    print("wall_minutes = %.2f" % ((time.time() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print("logic bench failed: %s: %s" % (type(error).__name__, error), file=sys.stderr)
        sys.exit(1)
