import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_reset)


def test_no_unknown_output_after_reset():
    assert logic_reset.unknown_outputs() == 0


# With rst_n never driven no flop is reset, and every one of the 23 outputs
# must be counted.
def test_floating_reset_counts_every_output():
    assert logic_reset.unknown_outputs(floating=True) == 23


def test_missing_output_line_fails(tmp_path):
    bench = tmp_path / "short_tb.sv"
    text = logic_reset.BENCH.read_text()
    bench.write_text(text.replace('    $display("output lol %b", lol);\n', ""))
    with pytest.raises(RuntimeError, match="22 outputs"):
        logic_reset.unknown_outputs(bench)


def test_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text(logic_reset.BENCH.read_text().replace("wale_logic dut (.*);", "wale_logic dut (.*)"))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logic_reset.unknown_outputs(bench)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RuntimeError, match="not on PATH"):
        logic_reset.unknown_outputs()
