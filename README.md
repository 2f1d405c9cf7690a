# WALE

WALE is a clock generator for the per-tile clocks of a many-tile accelerator, on SKY130 at 1.8 V. A ring PLL makes 400 to 800 MHz (N = 8 to 16) from a 50 MHz reference. When the tile supply droops, a delay line on that supply, locked to the clock period, detects it, and a glitch-free picker stretches the tile clock by stepping through the ring's ten phases. Feedback is taken from phase 0 ahead of the picker, so a stretch never reaches the loop.

```
 ref ──refbuf──► PFD ──up/dn──► CP ──► LPF ──vctrl──► V-to-I ──► ring (5 diff stages, 4-bit MIM bands)
                  ▲                                                  │ ten phases
                  └──────────── divider /N (TSPC) ◄── phase 0 ◄──────┤
                                                                     ▼
 vtile ──► delay line pair ──► sense-amp PDs ──► synchronizer ──► picker ──► output buffer ──► clk_tile
              ▲ length, fine, threshold, trim codes                  ▲ stretch
 cfg bus ──► logic (SystemVerilog on ref): registers, start-up, band search, lock, DLL
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, one block a file, and `wale_top` joins them. The lock detector is SystemVerilog in `rtl/`, co-simulated in ngspice through d_cosim with Verilator. The rest of the logic, the loop model, the jitter estimate and the drawn ring are not built yet; `signoff/pending` lists them.

## Results

RESULTS_TABLE

The closed loop runs as the specification's two-run fallback, because the whole transistor deck takes far longer than 30 minutes a corner (see `doc/notes/loop-run-time.md`):

- the settling run has the transistor reference buffer, PFD, charge pump, filter and bias around a Verilog-A ring and an XSPICE divider, fitted at that corner to the vco bench and to the divider delay of the open-loop transistor run, with the lock detector co-simulated; it gives the lock time;
- ten reference cycles of the whole transistor deck (every leaf block, the lock detector co-simulated, clk_tile into a kit clkbuf_16 and 100 fF) start in lock with a 0.2 ns phase error; the last two run at 200 steps a cycle and give the spur, period deviation and power, and all ten give the count and sign checks.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges every row of `signoff/wale.toml` against `signoff/wale.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools of the chip image (ngspice, Verilator, OpenVAF, Yosys, Icarus and signoff on PATH, the SKY130 kit under PDK_ROOT), two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make loop` | installs the Python packages, builds the lock detector and the Verilog-A ring, runs the closed loop at tt and draws `doc/plots/lock_transient_tt.png` |
| `make test` | installs and builds the same, then runs the pytest suite (measurements and lock detector) |

Other targets: `make vco` (tuning curves at a corner, `CORNER=ss_1v71_125c`), `make loop-full` (the whole transistor deck from a 2 ns error, close to three hours), `make signoff` (every row at every corner). CI runs `.ci/run`, which installs, builds, runs `make test` and `signoff run` on each configuration, and prints `signoff/pending`.

## Tree

| Folder | Contents |
| --- | --- |
| blocks/ | leaf subcircuits and wale_top |
| benches/ | the vco and loop benches, the behavioural loop deck, each block's own deck |
| rtl/ | lock detector and its d_cosim wrapper |
| model/ | measurements, the Verilog-A ring |
| signoff/ | configuration, the locked limits, pending |
| tests/ | pytest known-answer tests |
| doc/ | datasheet, design review, design notes, plots |
