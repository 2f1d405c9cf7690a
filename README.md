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

Figures from `signoff run signoff/wale.toml` in a clean clone (the run that closed this first cut). Every block is its schematic with junction areas and estimated wire loads, and no layout is drawn yet. Rows not listed here have no bench yet and stand in `signoff/pending`.

| Row | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| band_margin | at least 3% | 23.3% | 13.4% | 32.1% | vco bench, schematic |
| lock_typical, lock_every_corner | at most 2 us | 0.743 us | 0.743 us | 0.742 us | loop bench, settling run: schematic PFD, pump, filter and bias around a behavioural ring and divider fitted at the corner |
| reference_spur | at most -32 dBc | -59.5 dBc | -61.9 dBc | -49.2 dBc | loop bench, in-lock run, last four reference cycles, schematic |
| period_deviation | at most 20 ps | 2.16 ps | 2.07 ps | 2.94 ps | loop bench, in-lock run, last four reference cycles, schematic |
| power | at most 16 mW | 4.52 mW | | | loop bench, in-lock run, vdda and vtile, schematic |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, in-lock run, ten cycles, schematic |
| lock_sign | 0 cycles | 0 | 0 | 0 | loop bench, in-lock run, ten cycles, schematic |

The same vco runs give the extraction reserve of the plan. The top of band 0 at 1.4 V is 1049 MHz at ss_1v71_125c (target 1.03 GHz), and the bottom of band 15 at 0.4 V is 268 MHz at ff_1v89_m40c (target 388 MHz or lower). The relative gain at 800 MHz is 0.593 per volt at tt, 0.379 at ss and 0.797 at ff, a spread the pump code will have to take up.

CPU time of the loop bench in that run, VCO runs, open-loop run and both closed-loop runs together (one ngspice thread a run, the settling and in-lock runs side by side):

| Corner | CPU minutes |
| --- | --- |
| tt | 24.7 |
| ss_1v71_125c | 23.6 |
| ff_1v89_m40c | 27.3 |

The whole transistor deck of the plan (1 us from a 2 ns error at 50 steps a cycle, then 25 reference cycles at 200) is not run in CI, because it takes close to three hours a corner. `make loop-full` ran it once at tt (111 CPU minutes, on a loaded machine). The lock detector asserted at 0.743 us and held to the end of the run at 1.52 us. The 25 measured cycles follow the change from 50 to 200 steps a cycle at 0.92 us, which moves the simulated ring by about 0.5%, so the loop is still pulling in through them: spur -37.5 dBc, period deviation 7.2 ps, power 4.51 mW, and 5 count and 19 sign errors against a drifting offset. Those figures stand for the record only, until the whole deck can keep one step throughout.

The closed loop runs as the specification's two-run fallback, because the whole transistor deck takes far longer than 30 minutes a corner (see `doc/notes/loop-run-time.md`):

- the settling run has the transistor reference buffer, PFD, charge pump, filter and bias around a Verilog-A ring and an XSPICE divider, fitted at that corner to the vco bench and to the divider delay of the open-loop transistor run, with the lock detector co-simulated; it gives the lock time;
- ten reference cycles of the whole transistor deck (every leaf block, the lock detector co-simulated, clk_tile into a kit clkbuf_16 and 100 fF) start in lock with a 0.2 ns phase error at 100 steps a cycle throughout; all ten give the count and sign checks, and the last four give the spur, period deviation and power.

An open-loop run of the whole deck ahead of them measures the ring's frequency in the top, the divider's delay and the receiver's delay at that corner, which place the preset and the reference edge. `doc/notes/loop-run-time.md` and `doc/notes/loop-in-lock-start.md` say why it is done this way.

The plots in `doc/plots/` (tuning curves and lock transient at tt) are made by `doc/plots/make_plots.py` from the run folders of `make vco` and `make loop`, and each title names its run.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges every row of `signoff/wale.toml` against `signoff/wale.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools of the chip image (ngspice, Verilator, OpenVAF, Yosys, Icarus and signoff on PATH, the SKY130 kit under PDK_ROOT), two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make loop` | installs the Python packages, builds the lock detector and the Verilog-A ring, runs the closed loop at tt and draws `doc/plots/lock_transient_tt.png` |
| `make test` | installs and builds the same, then runs the pytest suite (measurements and lock detector) |

Other targets: `make vco` (tuning curves at a corner, `CORNER=ss_1v71_125c`), `make block BENCH=pfd_deck` (one block's own testbench: bias_deck, cp_deck, pfd_deck, div_deck, picker_deck, dline_deck or lock_deck), `make loop-full` (the whole transistor deck from a 2 ns error, close to three hours), `make signoff` (every row at every corner). CI runs `.ci/run`, which installs, builds, runs `make test` and `signoff run` on each configuration, and prints `signoff/pending`.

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
