# WALE

WALE is a clock generator for the per-tile clocks of a many-tile accelerator, on SKY130 at 1.8 V. A ring PLL makes 400 to 800 MHz (N = 8 to 16) from a 50 MHz reference. Two delay lines on the tile supply detect a droop. Each line is locked to the clock period with its own threshold switched in and detects with it switched out, and the two take turns to relock, so one of them always detects. A glitch-free picker then stretches the tile clock by stepping through the ring's ten phases. Feedback is taken from phase 0 ahead of the picker, so a stretch never reaches the loop.

```
 ref ──refbuf──► PFD ──up/dn──► CP ──► LPF ──vctrl──► V-to-I ──► ring (5 diff stages, 4-bit MIM bands)
                  ▲                                                  │ ten phases
                  └──────────── divider /N (TSPC) ◄── phase 0 ◄──────┤
                                                                     ▼
 vtile ──► delay lines A, B ──► sense-amp PDs ──► synchronizer ──► picker ──► output buffer ──► clk_tile
              ▲ length, fine codes of each, threshold, window         ▲ stretch
 cfg bus ──► logic (SystemVerilog on ref): registers, start-up, band search, lock, DLL
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, one block a file, and `wale_top` joins them. The logic is SystemVerilog in `rtl/` with `wale_logic` as its top: registers, start-up sequencer, band and current-code calibration, lock and loss of lock, the fb_clk watchdog and the ratio-write handshake. The two lines' DLLs and their turns are a module of their own, `wale_detector`, whose read interval is a parameter (16 reference cycles in the product), so the detector bench co-simulates it with a shorter one. The lock and loss-of-lock part is co-simulated in the closed loop through d_cosim with Verilator, from the same sources. The loop model in `model/` is event-driven from edge to edge with the exact solution of the filter between pump events, and takes its parameters from block simulations at the corner of the run. The jitter estimate, the drawn ring and the logic's place-and-route flow are not built yet, and `signoff/pending` lists them with every row still open.

## Results

Every block is its schematic with junction areas and estimated wire loads, and no layout is drawn yet. The figures below come from the clean-clone CI run of commit 6281826 (`signoff run`, schematic, the model rows on the model fitted to block decks at each corner), except where a row names a single-bench run (`signoff sim signoff/wale.toml BENCH --corner C --out build/NAME`, named by its run folder). Rows not listed here are open and stand in `signoff/pending` with their best figures.

| Row | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| band_margin | at least 3% | 25.0% | 12.8% | 33.7% | vco bench |
| lock_typical, lock_every_corner | at most 2 us | 1.002 us | 1.463 us | 1.242 us | loop bench, settling run |
| lock_sign | 0 wrong-way cycles | 0 (6 up, 6 down) | 0 (6 up, 6 down) | 0 (6 up, 6 down) | loop bench, sign run |
| model_agreement | at most 20% | 3.51% | 5.77% | 2.82% | loop bench, sign run against the model over twelve cycles |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, sign and quiet runs, twenty cycles |
| min_pulse | at least 45% | 46.9% | 46.3% | 45.3% | picker bench, worst of eight mismatch samples |
| irregular_periods | 0 periods | 0 | 0 | 0 | picker bench, eight mismatch samples |
| ratio_settling | at most 2 us | 1.36 us | 1.58 us | 1.34 us | model bench |
| reference_spur | at most -32 dBc | -51 dBc | withheld (open) | -58 dBc | loop bench, quiet run |
| period_deviation | at most 20 ps | 3.89 ps | withheld (open) | 7.59 ps | loop bench, quiet run |
| power | at most 16 mW | 5.53 mW | | | loop bench, quiet run |
| logic_bench | no failure | 1 of 15 (gain_at_corners, open) | | | logic bench, RTL around the model at tt |
| logic_cases | at least 6 cases | 15 | | | logic bench |
| logic_reset | 0 outputs | 0 | | | logic bench, Icarus reset test |

The quiet run of the loop bench is in lock by its own drift figure at tt and ff_1v89_m40c (-0.07 and +0.40 ps a cycle against at most 0.5) and gives -51 and -58 dBc of spur, 3.89 and 7.59 ps of period deviation (of which 0.14 and 2.25 ps is the half-rate share) and 5.53 mW of power at tt. At ss_1v71_125c it drifts by +0.52 ps a cycle, since it starts at the settling run's offset of 30.1 ps and settles at 34.6 ps, so spur and period deviation are withheld there and stand in `signoff/pending`. The CI run reproduced the single-bench runs of the loop bench (build/loop_tt_final, loop_ss_final, loop_ff_final, schematic) to the printed digit. Each switched-off band plate of the ring is now held at its tap by a minimum pfet, so the ring no longer speeds up over a run (doc/notes/loop-band-plates.md).

The model's stretch rows gave 3.11 to 3.60 MHz and 0.92 dB at tt, 3.71 to 5.33 MHz and 0.67 dB at ss and 2.56 to 2.86 MHz and 1.34 dB at ff. The logic bench's gain_at_corners case misses at ss with N = 16, where the largest pump code gives 0.828 of the design gain since the band plates are held (build/logic_tt_heldplates), so logic_bench is open until the pump gains a fourth current bit. The picker's stretch step and the detector rows are open, with their figures in `signoff/pending` and the datasheet. The detector bench, with the DLL co-simulated from `rtl/wale_detector.sv`, lands both lines on the DLL's own codes at three corners and both periods. Nominal, the worst reading at the 2.5% setting is 2.14 / 2.64 / 2.13% with 1.25 ns and 2.39 / 2.17 / 3.38% with 2.5 ns at tt / ss_1v71_125c / ff_1v89_m40c, and 4.24 to 5.87% at the 5% setting. Two mismatch samples a corner at 1.25 ns give 2.00 to 2.79%, and no launch reads early under a held 30% droop at ss with 1.25 ns (build/det_*_units, det_ff_250_retry, det_*_125_mc, schematic). A run takes 345 to 700 CPU s over 155 to 219 ph0 cycles against the plan's two minutes, so the bench stays registered as `detector_deck`, no row reads it, and its rows stand in `signoff/pending` (bench-detector-runtime).

The closed loop runs as the specification's two-run fallback, because the whole transistor deck takes close to three hours a corner (doc/notes/loop-run-time.md). An open-loop run of the whole deck first measures the ring in the top, the divider's delay and the receiver's delay at that corner. Then three runs follow:

- The settling run has the transistor reference buffer, PFD, pump, filter and bias around a Verilog-A ring and an XSPICE divider fitted at that corner, with the lock logic co-simulated. It starts from the ladder tap nearest the settled voltage with a 2 ns phase error, and the lock time is when lock stays high and the phase error stays within 50 ps of its final value.
- The sign run of the whole transistor deck starts 300 ps late and steps the reference by -400, +400 and -400 ps at cycles 3, 6 and 9. It judges the count and the sign of the correction over twelve reference cycles and needs at least five of each sign. It is also compared cycle by cycle with the model's response to the same steps over all twelve cycles.
- The quiet run of the whole transistor deck starts from the settled filter state at the settling run's final phase error, and gives the spur, the period deviation and the power over eight reference cycles with every edge. The model predicts that offset from the pump's net charge per event at zero error, taken from the block decks, because switching imbalance, not current mismatch, sets it (27.6 ps at tt against 31.6 ps in the quiet run, build/loop_tt_final). A quiet run whose phase error still drifts by more than 0.5 ps a cycle is not in lock, and its figures are withheld. Its phase error must also stay within 50 ps of its mean for the sign check to use that mean as the offset.

The sign and quiet runs run side by side at 50 steps a ring cycle from start to end (side by side at tt, 75 steps gave -76 dBc and 1.12 ps where 50 gave -52 dBc and 4.09 ps, build/loop_tt_hold and loop_tt_s50, with every row met either way). Both start from the open-loop run's operating point, release the divider and pump at 5 ns, and the quiet run measures the last eight of its ten cycles. A judgement that cannot be made (too few cycles of one sign, an offset not shown locked) withholds its own figure, so that row fails while the measured figures reach theirs. Figures at the picosecond level sit near the simulator's floor. Saving eleven more nodes moved the phase error by up to 3.8 ps and the spur by 4 dB, so the spur is quoted to 1 dB.

The plots in `doc/plots/` are drawn by `doc/plots/make_plots.py`, and each title names its run: the tuning curves at tt (vco bench) and the lock transient at tt (settling run) from the clean-clone signoff run of commit 3f42f78, and the phase step against the model at ff from the sign run of build/loop2 at ff_1v89_m40c. They predate the self-locked lines.

CPU time of the benches, one ngspice thread a run, in the clean-clone CI run of commit 6281826 unless a run is named:

| Bench | Runs | CPU minutes | Run |
| --- | --- | --- | --- |
| loop | one a corner | 44.0 (tt), 38.3 (ss), 68.9 (ff), of which the sign and quiet runs take 12.5 to 28.3 each | CI run; the whole deck takes 6.9 Newton iterations a time point at ff against 4.7 at tt |
| picker | 24 | 3.2 to 3.6 a run at tt, 3.1 to 3.4 at ss, 3.7 to 4.1 at ff | CI run |
| logic | one | 11.1, of which about 5 are block decks | CI run |
| model | one a corner | 3.9 (tt), 3.5 (ss), 4.5 (ff) | CI run |
| detector_deck | 36 for its rows, not run by CI | 345 to 396 CPU s a run with 1.25 ns and 499 to 700 with 2.5 ns, over 155 to 219 ph0 cycles | single-bench runs (build/det_*_units, det_ff_250_retry) on a machine running six to eight other simulations |

The clean-clone CI run of commit 6281826 (`bash .ci/run` with an empty HOME and CI=true) took 58 minutes of wall time on 8 cores, with 46 minutes in the signoff rows and 10 in the faults. The detector bench's 36 runs are not in it. A run of commit ab4668f with those runs took 116 minutes.

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the machine and judges every row of `signoff/wale.toml` against `signoff/wale.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints. Three faults are planted by signoff in copies of the project (`tests/faults/`): read-data flops without their reset, caught by the logic bench's Icarus reset test, a lock detector that declares lock one quiet cycle early, aimed at the logic bench's cases (not judged while the gain_at_corners case misses, so it stands in `signoff/pending`), and a pump reference diode of 40 units instead of 7, caught by the model's settling row.

## Use

On a fresh machine with the tools of the chip image (ngspice, Verilator, OpenVAF, Yosys, Icarus and signoff on PATH, the SKY130 kit under PDK_ROOT) and g++, make, patch and git from the distribution, two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make loop` | installs the Python packages, builds the lock logic and the Verilog-A ring, runs the loop bench at tt (about an hour of CPU) and draws `doc/plots/lock_transient_tt.png` and the phase step against the model (`doc/plots/phase_step_tt.png`, which needs the quiet run's offset shown locked); it fails when the bench or a row fails |
| `make test` | installs and builds the same, then runs the pytest suite (measurements, model, logic, synthesis, reset test, logic bench case) |

Other targets: `make vco` (tuning curves at a corner, `CORNER=ss_1v71_125c`), `make detector` (the detector bench at one corner and both clock periods, with the detector DLL co-simulated), `make block BENCH=cp_deck` (one block's own deck: bias_deck, cp_deck, pfd_deck, div_deck, lpf_deck, picker_deck, dline_deck or lock_deck), `make loop-full` (the whole transistor deck from a 2 ns error, close to three hours), `make signoff` (every row at every corner). Single benches run with `signoff sim signoff/wale.toml BENCH --corner tt --out build/NAME` (model, picker, logic, loop, vco, detector_deck), one run folder each, named for what it holds. CI runs `.ci/run`, which installs its build tools with apt-get where they are missing, checks the image's tools, builds, runs `make test` and `signoff run` on each configuration, and prints `signoff/pending`.

## Registers

| Address | Name | Fields |
| --- | --- | --- |
| 0 | RATIO | n[4:0], 8 to 16. Other values, and a ratio whose calibration failed, are refused, the old ratio kept and STATUS.err set |
| 1 | DROOP | thr[2:0] (1.25% a step, 0 off), stretch_en[3]. A write during calibration takes effect after it, and a threshold change relocks both lines in turn |
| 2 | CTRL | recal[0] (reads as calibration running), band_override[1] |
| 3 | BAND | band[3:0] for the current ratio, read and override |
| 4 | STATUS | lock[0], lol[1], cal_done[2], cal_fail[3], dll_lock[4], err[5]; a read clears lol and err |
| 5 | PUMP | icp[2:0] for the current ratio, read only |

Writes take cfg_we and reads cfg_re, both on the rising edge of ref_clk, and cfg_rdata is valid after the edge on which cfg_re is high. DROOP comes out of reset at 0, so detection is off until a threshold is written, and that write relocks both lines in turn (158 reference cycles in the logic bench at tt, build/logic_tt) before stretch is enabled. A full calibration of the nine ratios takes about 786 us on the model at tt (build/model_tt), because each count waits 320 reference cycles (6.4 us) for the filter ladder to settle. When the reference stops, the watchdog holds the pump, sets lol and clears lock five to six fb_clk cycles after the last reference edge, without waiting for ref_clk, and only their release is synchronized to ref_clk.

## Tree

| Folder | Contents |
| --- | --- |
| blocks/ | leaf subcircuits and wale_top |
| benches/ | plain ngspice decks, the loop and model script, the picker, detector and logic benches, each block's own deck |
| rtl/ | the logic, one module a file, the detector DLL, and the lock logic's d_cosim wrapper |
| model/ | loop model, block fits, measurements, the Verilog-A ring |
| signoff/ | configuration, the locked limits, pending |
| tests/ | pytest known-answer tests; cases/ (inputs written here), faults/ (planted-bug patches) |
| doc/ | datasheet, design review, design notes, attempts on open rows, plots |
