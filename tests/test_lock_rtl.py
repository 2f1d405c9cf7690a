import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "wale_lock.sv"

# Reference edge k is at 20k + 10 ns. Row k of the output is lock 1 ns after
# edge k + 1, so it covers the PFD cycles up to k.
BENCH = """\
`timescale 1ns/1ps
module bench;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic wide = 1'b1;
  logic lock;
  logic pattern [0:{cycles}-1];

  wale_lock detector (.ref_clk, .rst_n, .wide, .lock);

  always #10 ref_clk = ~ref_clk;

  initial begin
    $readmemb("wide.mem", pattern);
    #1 rst_n = 1'b0;
    #1 $display("reset %b", lock);
    #3 rst_n = 1'b1;
  end

  initial begin
    for (int k = 0; k < {cycles}; k++) begin
      @(posedge ref_clk);
      #1.5 wide = pattern[k];
      if (k == {reset_cycle}) begin
        #3.5 rst_n = 1'b0;
        #1 $display("reset %b", lock);
        #9 rst_n = 1'b1;
      end
    end
  end

  initial begin
    @(posedge ref_clk);
    for (int k = 0; k < {cycles}; k++) begin
      @(posedge ref_clk);
      #1 $display("%0d %b", k, lock);
    end
    $finish;
  end
endmodule
"""


def simulate(tmp_path, pattern, reset_cycle=-1):
    """Lock after each PFD cycle, and lock seen during each reset."""
    (tmp_path / "bench.sv").write_text(BENCH.format(cycles=len(pattern), reset_cycle=reset_cycle))
    (tmp_path / "wide.mem").write_text("".join(f"{bit}\n" for bit in pattern))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(SOURCE)],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line and line[0] in "0123456789r"]
    during_reset = [value for name, value in rows if name == "reset"]
    lock = [value for name, value in rows if name != "reset"]
    assert len(lock) == len(pattern)
    return lock, during_reset


def first(lock, value, start=0):
    return lock.index(value, start)


def test_lock_after_32_quiet_cycles(tmp_path):
    lock, during_reset = simulate(tmp_path, [0] * 40)
    assert during_reset == ["0"]
    assert first(lock, "1") == 31
    assert set(lock[31:]) == {"1"}


def test_wide_cycle_restarts_count(tmp_path):
    lock, _ = simulate(tmp_path, [0] * 31 + [1] + [0] * 40)
    assert first(lock, "1") == 63


def test_four_wide_cycles_clear_lock(tmp_path):
    pattern = [0] * 32 + [1, 1, 1, 0, 1, 1, 1, 1] + [0] * 40
    lock, _ = simulate(tmp_path, pattern)
    assert set(lock[31:39]) == {"1"}
    assert first(lock, "0", 31) == 39
    assert first(lock, "1", 39) == 71


@pytest.mark.parametrize("reset_cycle", [40, 60])
def test_reset_clears_lock_and_count(tmp_path, reset_cycle):
    lock, during_reset = simulate(tmp_path, [0] * 100, reset_cycle)
    assert during_reset == ["0", "0"]
    assert set(lock[31:reset_cycle]) == {"1"}
    assert first(lock, "0", 31) == reset_cycle
    assert first(lock, "1", reset_cycle) == reset_cycle + 32


def test_output_never_unknown_after_reset(tmp_path):
    lock, _ = simulate(tmp_path, [1, 0] * 20 + [0] * 40, 50)
    assert set(lock) <= {"0", "1"}
