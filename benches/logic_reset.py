import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_reset_tb.sv"
SOURCES = sorted(path for path in (ROOT / "rtl").glob("wale_*.sv") if not path.stem.endswith("_cosim"))

OUTPUT_LINE = re.compile(r"output (\w+) ([01xzXZ]+)")
COUNT_LINE = re.compile(r"outputs (\d+)")


def unknown_outputs(bench=BENCH, floating=False):
    """Number of wale_logic outputs with an x or z bit after reset in Icarus, or with rst_n never driven."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="logic_reset_") as work:
        options = ["-Plogic_reset_tb.FLOATING=1"] if floating else []
        build = subprocess.run(["iverilog", "-g2012", *options, "-o", "reset.vvp", str(pathlib.Path(bench).resolve()),
                                *map(str, SOURCES)],
                               cwd=work, capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=work, capture_output=True, text=True,
                             timeout=300)
        if run.returncode != 0:
            raise RuntimeError(f"vvp failed:\n{run.stdout}{run.stderr}")

    values = {}
    declared = None
    for line in run.stdout.splitlines():
        if match := OUTPUT_LINE.fullmatch(line.strip()):
            values[match.group(1)] = match.group(2)
        elif match := COUNT_LINE.fullmatch(line.strip()):
            declared = int(match.group(1))
    if declared is None or declared != len(values):
        raise RuntimeError(f"reset bench printed {len(values)} outputs against {declared} declared")
    return sum(1 for value in values.values() if set(value.lower()) & {"x", "z"})


if __name__ == "__main__":
    count = unknown_outputs(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BENCH)
    print(f"logic.reset_unknown_outputs = {count}")
