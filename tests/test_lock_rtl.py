import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / f"wale_{name}.sv" for name in
           ("reset_sync", "sync", "fb_counter", "watchdog", "lock", "lock_cosim")]

# The bench drives the co-simulation wrapper through its vectors, as ngspice
# does. Reference edge k is at 20k + 10 ns unless the reference is stopped,
# and the feedback edge of cycle k at 20k + 12 ns when fb.mem has a 1 there.
# Row k of the output is {lol, lock} at 20k + 31 ns, so it covers the PFD
# cycles up to k.
BENCH = """\
`timescale 1ns/1ps
module bench;
  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic wide = 1'b1;
  logic [1:0] out;
  logic wide_pattern [0:{cycles}-1];
  logic fb_pattern [0:{cycles}-1];

  wale_lock_cosim detector (.in({{fb_clk, wide, rst_n, ref_clk}}), .out);

  initial begin
    $readmemb("wide.mem", wide_pattern);
    $readmemb("fb.mem", fb_pattern);
    #1 rst_n = 1'b0;
    #1 $display("reset %b", out);
    #3 rst_n = 1'b1;
  end

  initial
    for (int k = 0; k < {cycles}; k++) begin
      #10 ref_clk = k < {stop_cycle} || k >= {stop_cycle} + {stop_length};
      #1.5 wide = wide_pattern[k];
      #8.5 ref_clk = 1'b0;
    end

  initial
    if ({reset_cycle} >= 0) begin
      #(20 * {reset_cycle} + 15) rst_n = 1'b0;
      #1 $display("reset %b", out);
      #9 rst_n = 1'b1;
    end

  initial begin
    #12;
    for (int k = 0; k < {cycles}; k++) begin
      fb_clk = fb_pattern[k];
      #10 fb_clk = 1'b0;
      #10;
    end
  end

  initial begin
    #31;
    for (int k = 0; k < {cycles}; k++) begin
      $display("%0d %b", k, out);
      #20;
    end
    $finish;
  end
endmodule
"""


def simulate(tmp_path, wide, fb=None, reset_cycle=-1, stop_cycle=-1, stop_length=0):
    """Lock and lol after each PFD cycle, and both as seen during each reset."""
    fb = [1] * len(wide) if fb is None else fb
    assert len(fb) == len(wide)
    (tmp_path / "bench.sv").write_text(BENCH.format(cycles=len(wide), reset_cycle=reset_cycle,
                                                    stop_cycle=stop_cycle, stop_length=stop_length))
    (tmp_path / "wide.mem").write_text("".join(f"{bit}\n" for bit in wide))
    (tmp_path / "fb.mem").write_text("".join(f"{bit}\n" for bit in fb))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", *map(str, SOURCES)],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line and line[0] in "0123456789r"]
    during_reset = [value for name, value in rows if name == "reset"]
    values = [value for name, value in rows if name != "reset"]
    assert len(values) == len(wide)
    lock = [value[1] for value in values]
    lol = [value[0] for value in values]
    return lock, lol, during_reset


def first(values, value, start=0):
    return values.index(value, start)


# The reset is released through two reference flops, so PFD cycle 0 is never
# counted and 32 quiet cycles end with cycle 32.
def test_lock_after_32_quiet_cycles(tmp_path):
    lock, lol, during_reset = simulate(tmp_path, [0] * 40)
    assert during_reset == ["00"]
    assert first(lock, "1") == 32
    assert set(lock[32:]) == {"1"}
    assert set(lol) == {"0"}


def test_wide_cycle_restarts_count(tmp_path):
    lock, _, _ = simulate(tmp_path, [0] * 31 + [1] + [0] * 40)
    assert first(lock, "1") == 63


def test_four_wide_cycles_clear_lock_and_set_lol(tmp_path):
    pattern = [0] * 33 + [1, 1, 1, 0, 1, 1, 1, 1] + [0] * 40
    lock, lol, _ = simulate(tmp_path, pattern)
    assert set(lock[32:40]) == {"1"}
    assert first(lock, "0", 32) == 40
    assert first(lol, "1") == 40
    assert first(lock, "1", 40) == 72
    assert set(lol[40:]) == {"1"}


def test_wide_cycles_before_lock_leave_lol_clear(tmp_path):
    _, lol, _ = simulate(tmp_path, [1] * 10 + [0] * 20 + [1] * 6 + [0] * 40)
    assert set(lol) == {"0"}


# Two feedback edges missing from one 64-cycle window is a loss of lock, and
# one is not.
@pytest.mark.parametrize("missing, lost", [(1, False), (2, True)])
def test_count_difference(tmp_path, missing, lost):
    fb = [1] * 200
    for k in range(60, 60 + 2 * missing, 2):
        fb[k] = 0
    lock, lol, _ = simulate(tmp_path, [0] * 200, fb=fb)
    assert first(lock, "1") == 32
    if lost:
        loss = first(lol, "1")
        assert 60 < loss <= 32 + 2 * 64 + 1
        assert lock[loss] == "0"
    else:
        assert set(lol) == {"0"}
        assert set(lock[32:]) == {"1"}


# The last reference edge is at 1190 ns and the next feedback edge at 1192 ns.
# The watchdog fires five feedback cycles later, at 1292 ns, and row 64
# (1311 ns) is the first to show it.
def test_watchdog_on_stopped_reference(tmp_path):
    lock, lol, _ = simulate(tmp_path, [0] * 120, stop_cycle=60, stop_length=20)
    assert set(lock[32:60]) == {"1"}
    assert set(lol[:60]) == {"0"}
    fired = first(lol, "1")
    assert fired == 64
    assert lock[fired] == "0"
    assert set(lol[fired:]) == {"1"}


@pytest.mark.parametrize("reset_cycle", [40, 60])
def test_reset_clears_lock_and_count(tmp_path, reset_cycle):
    lock, _, during_reset = simulate(tmp_path, [0] * 110, reset_cycle=reset_cycle)
    assert during_reset == ["00", "00"]
    assert set(lock[32:reset_cycle]) == {"1"}
    assert first(lock, "0", 32) == reset_cycle
    assert first(lock, "1", reset_cycle) == reset_cycle + 33


def test_output_never_unknown_after_reset(tmp_path):
    lock, lol, _ = simulate(tmp_path, [1, 0] * 20 + [0] * 40, reset_cycle=50)
    assert set(lock) <= {"0", "1"}
    assert set(lol) <= {"0", "1"}


# In lock each feedback edge lands within picoseconds of a reference edge, on
# either side. Here the order flips every cycle and then the reference stops.
# The flag may rise while the synchronizer fills after reset, and is read from
# cycle 10 on.
WATCHDOG_BENCH = """\
`timescale 1ns/1ps
module bench;
  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic fired;
  int   first_fired = -1;

  wale_watchdog watchdog (.ref_clk, .ref_rst_n(rst_n), .fb_clk, .fb_rst_n(rst_n), .fired);

  initial begin
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
  end

  initial
    for (int k = 0; k < 100; k++) begin
      #10 ref_clk = k < 80;
      #10 ref_clk = 1'b0;
    end

  initial
    for (int k = 0; k < 100; k++) begin
      #(k % 2 ? 9.998 : 10.002) fb_clk = 1'b1;
      #(k % 2 ? 10.002 : 9.998) fb_clk = 1'b0;
    end

  always @(posedge fb_clk) if (first_fired < 0 && $time > 200 && fired) first_fired = $time / 20;

  initial begin
    #2000 $display("first_fired %0d", first_fired);
    $finish;
  end
endmodule
"""


def test_watchdog_quiet_with_edges_in_either_order(tmp_path):
    (tmp_path / "bench.sv").write_text(WATCHDOG_BENCH)
    sources = [ROOT / "rtl" / f"wale_{name}.sv" for name in ("sync", "watchdog")]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", *map(str, sources)],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    found = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("first_fired")]
    assert len(found) == 1
    assert 80 < int(found[0]) <= 86


# Only the release waits for the reference. It returns with edge 80, the
# fb_clk side counts four of its edges through its synchronizer, the flag
# falls on the second reference edge after that, and lock returns after 32
# quiet cycles from there, at row 118, with lol still held.
def test_watchdog_release_waits_for_reference(tmp_path):
    lock, lol, _ = simulate(tmp_path, [0] * 160, stop_cycle=60, stop_length=20)
    assert first(lol, "1") == 64
    assert set(lock[64:118]) == {"0"}
    assert first(lock, "1", 64) == 118
    assert set(lol[64:]) == {"1"}
