# WALE

WALE is a clock generator for the per-tile clocks of a many-tile accelerator, on SKY130 at 1.8 V. A ring PLL makes 400 to 800 MHz (N = 8 to 16) from a 50 MHz reference at the three corners that the sign-off judges. Two delay lines on the tile supply detect a droop. Each line is locked to the clock period with its own threshold switched in and detects with it switched out, and the two take turns to relock, so one of them always detects. A glitch-free picker then stretches the tile clock by stepping through the ring's ten phases. Feedback is taken from phase 0 ahead of the picker, so a stretch never reaches the loop.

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

Every block is its schematic with junction areas and estimated wire loads, and no layout is drawn yet. The figures below come from the clean-clone CI run of commit ff02189 (`signoff run`, schematic, the model rows on the model fitted to block decks at each corner), the first with one route estimate on each phase. Rows not listed here are open and stand in `signoff/pending` with their best figures.

| Row | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| band_margin | at least 3% | 25.0% | 12.8% | 33.7% | vco bench |
| lock_typical, lock_every_corner | at most 2 us | 1.002 us | 1.463 us | 1.242 us | loop bench, settling run |
| lock_sign | 0 wrong-way cycles | 0 (6 up, 6 down) | 0 (6 up, 6 down) | 0 (6 up, 6 down) | loop bench, sign run |
| model_agreement | at most 20% | 3.15% | 5.65% | 2.97% | loop bench, sign run against the model over twelve cycles |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, sign and quiet runs, twenty cycles |
| reference_spur | at most -32 dBc | -49 dBc | -77 dBc | -59 dBc | loop bench, quiet run |
| period_deviation | at most 20 ps | 3.81 ps | 0.84 ps | 8.89 ps | loop bench, quiet run |
| power | at most 16 mW | 5.06 mW | | | loop bench, quiet run |
| min_pulse | at least 45% | 46.9% | 46.3% | 45.2% | picker bench, worst of eight mismatch samples |
| irregular_periods | 0 periods | 0 | 0 | 0 | picker bench, eight mismatch samples |
| ratio_settling | at most 2 us | 1.36 us | 1.38 us | 1.34 us | model bench |
| logic_bench | no failure | 0 of 15 | | | logic bench, RTL around the model at tt |
| logic_cases | at least 6 cases | 15 | | | logic bench |
| logic_reset | 0 outputs | 0 | | | logic bench, Icarus reset test |
| top_stretch_step (signoff/wale_top.toml) | at most 1.5 points | 0.60 points | 0.31 points | 1.13 points | top_stretch bench, nominal devices, single-bench runs build/top_stretch_*_filter_held |

The quiet run of the loop bench is in lock by its own drift figure at all three corners: -0.02, +0.33 and +0.45 ps a cycle at tt, ss_1v71_125c and ff_1v89_m40c against at most 0.5. The half-rate share of the period deviation is 0.38, 0.10 and 1.67 ps. The sign run now starts beside the settling run, and the quiet run follows the settling run with three lead cycles, which brought the ss run into lock (doc/attempts/loop-quiet-drift-2.md).

The pump has a fourth current-code bit, so the calibration holds the loop gain at 0.955 to 1.029 of the design in the logic bench's gain_at_corners case at the three corners' Kvco, and the logic bench passes its fifteen cases. The model's stretch rows gave 3.11 to 3.60 MHz and 0.92 dB at tt, 4.41 to 5.11 MHz and 0.61 dB at ss and 2.67 to 2.81 MHz and 1.30 dB at ff, because the calibration counts Kvco alone while the pump and the filter resistor move with the corner.

The picker's stretch step (1.49 to 4.58 points over 24 mismatch samples) and the detector rows are open, with their figures in `signoff/pending` and the datasheet. The detector bench, with the DLL co-simulated from `rtl/wale_detector.sv`, was registered as `detector` in commit 5592068, and that CI run made the rows' 36 runs. Of these, 35 gave figures: trips of 1.86 to 3.58% at the 2.5% setting, with two runs above 3.5% (tt sample 2 and ff sample 4, both with 2.5 ns), shortest delays of 0.65 to 1.18 ns and longest of 5.33 to 10.81 ns. The run at ss sample 5 with 1.25 ns stopped, because line B's output stopped switching after one edge under the held 30% droop, and sample 6 there read one launch early. The bench is therefore registered as `detector_deck` again, no row reads it, and its rows stand in `signoff/pending`.

The closed loop runs as the specification's two-run fallback, because the whole transistor deck takes close to three hours a corner (doc/notes/loop-run-time.md). An open-loop run of the whole deck first measures the ring in the top, the divider's delay and the receiver's delay at that corner. Then three runs follow:

- The settling run has the transistor reference buffer, PFD, pump, filter and bias around a Verilog-A ring and an XSPICE divider fitted at that corner, with the lock logic co-simulated. It starts from the ladder tap nearest the settled voltage with a 2 ns phase error, and the lock time is when lock stays high and the phase error stays within 50 ps of its final value.
- The sign run of the whole transistor deck starts 300 ps late and steps the reference by -400, +400 and -400 ps at cycles 3, 6 and 9. It judges the count and the sign of the correction over twelve reference cycles and needs at least five of each sign. It is also compared cycle by cycle with the model's response to the same steps over all twelve cycles.
- The quiet run of the whole transistor deck starts from the settled filter state at the settling run's final phase error, and gives the spur, the period deviation and the power over eight reference cycles with every edge, after three lead cycles. The model predicts that offset from the pump's net charge per event at zero error, taken from the block decks, because switching imbalance, not current mismatch, sets it (27.6 ps at tt against 31.6 ps in the quiet run, build/loop_tt_final). A quiet run whose phase error still drifts by more than 0.5 ps a cycle is not in lock, and its figures are withheld. Its phase error must also stay within 50 ps of its mean for the sign check to use that mean as the offset.

The sign run starts beside the settling run as soon as the open-loop run ends, and the quiet run starts when the settling run ends. Both run at 50 steps a ring cycle from start to end (side by side at tt, 75 steps gave -76 dBc and 1.12 ps where 50 gave -52 dBc and 4.09 ps, build/loop_tt_hold and loop_tt_s50, with every row met either way). Both start from the open-loop run's operating point, release the divider and pump at 5 ns, and the quiet run measures cycles 3 to 11 of its twelve. A judgement that cannot be made (too few cycles of one sign, an offset not shown locked) withholds its own figure, so that row fails while the measured figures reach theirs. Figures at the picosecond level sit near the simulator's floor. Saving eleven more nodes moved the phase error by up to 3.8 ps and the spur by 4 dB, so the spur is quoted to 1 dB.

The plots in `doc/plots/` are drawn by `doc/plots/make_plots.py`, and each title names its run: the tuning curves at tt (vco bench) and the lock transient at tt (settling run) from the clean-clone signoff run of commit 3f42f78, and the phase step against the model at ff from the sign run of build/loop2 at ff_1v89_m40c. They predate the self-locked lines.

CPU time of the benches, one ngspice thread a run, in the clean-clone CI run of commit 5592068:

| Bench | Runs | CPU minutes | Note |
| --- | --- | --- | --- |
| loop | one a corner | 25.1 (tt), 22.1 (ss), 36.9 (ff), of which the sign and quiet runs take 7.6 to 15.0 each | the whole deck takes about 6.8 Newton iterations a time point at ff against 4.7 at tt |
| picker | 24 | 1.1 to 1.6 a run | 75 points a cycle at 800 MHz and 100 at 400 MHz; a quarter of that step at tt moved stretch_step by 0.05 points and min_pulse by 0.02 (doc/notes/picker-bench-time-step.md) |
| vco | one a corner | 1.9 (tt), 1.7 (ss), 2.6 (ff) | middle control points only in the bands near 800 MHz |
| logic | one | 6.5, the cases in two workers | |
| model | one a corner | 2.1 to 2.8 | |
| top_stretch | one a corner | 5.5 at tt alone (build/top_stretch_tt_filter_alone), 5.5 to 7.0 side by side (build/top_stretch_*_filter_held) | a search on the top's own deck, a secant step read 20 ns after the ring starts, and 34 cycles at 75 points a cycle |
| detector | 36 | 2.5 to 5.1 a run (152 to 308 CPU s over 159 to 271 ph0 cycles) | registered in this run only; `detector_deck` now |

CPU times on this machine move by up to a factor of two with the load on its host: single-bench runs beside other work took 35.4 / 32.9 / 65.5 CPU minutes for the loop bench (build/loop_*_lead3). The clean-clone CI run of commit 00ef6e5 (`bash .ci/run` with an empty HOME and CI=true), whose configuration is the one committed, took 30 minutes of wall time on 8 cores, with 23 minutes in the signoff rows and 5 in the faults, and ended SIGNOFF OPEN. That of commit 5592068, with the detector's 36 runs, took 43 minutes (36 in the signoff rows) and ended SIGNOFF FAIL, because the stopped detector run left three rows without a figure, so the next commit took the bench out of the rows again. That of commit ff02189 took 71 minutes and ended SIGNOFF OPEN, with every bench at about twice the CPU time above (loop 53.5 / 47.9 / 71.3 CPU minutes, 2944 s in the signoff rows, 764 s in the faults and 337 s in signoff/wale_top.toml), while single runs of the same loop bench earlier that day took half as long.

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the machine and judges every row of `signoff/wale.toml` against `signoff/wale.limits.toml`, and the project's own rows at the crossings of the specification's ranges in `signoff/wale_crossings.toml` (so far the bias start-up from a supply ramp, bias_start, at 135 points of process, passives, temperature, supply and ramp time). The project's row top_stretch_step in `signoff/wale_top.toml` runs a stretch of two turns through wale_top's own ring, divider, picker, output buffer and wire loads, with the top's filter holding vctrl and the pump held, at the three corners. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, which CI prints. Three faults are planted by signoff in copies of the project (`tests/faults/`): read-data flops without their reset, caught by the logic bench's Icarus reset test, a lock detector that declares lock one quiet cycle early, caught by the logic bench's cases, and a pump reference diode of 40 units instead of 7, caught by the model's settling row.

## Use

On a fresh machine with the tools of the chip image (ngspice, Verilator, OpenVAF, Yosys, Icarus and signoff on PATH, the SKY130 kit under PDK_ROOT) and g++, make, patch and git from the distribution, two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make loop` | installs the Python packages, builds the lock logic and the Verilog-A ring, runs the loop bench at tt (about 35 CPU minutes, 20 of wall time) and draws `doc/plots/lock_transient_tt.png` and the phase step against the model (`doc/plots/phase_step_tt.png`, which needs the quiet run's offset shown locked); it fails when the bench or a row fails |
| `make test` | installs and builds the same, then runs the pytest suite (measurements, model, logic, synthesis, reset test, logic bench case) |

Other targets: `make vco` (tuning curves at a corner, `CORNER=ss_1v71_125c`), `make detector` (the detector bench at one corner and both clock periods, with the detector DLL co-simulated), `make block BENCH=cp_deck` (one block's own deck: bias_deck, cp_deck, pfd_deck, div_deck, lpf_deck, picker_deck, dline_deck or lock_deck), `make loop-full` (the whole transistor deck from a 2 ns error, close to three hours), `make signoff` (every row at every corner). Single benches run with `signoff sim signoff/wale.toml BENCH --corner tt --out build/NAME` (model, picker, logic, loop, vco, detector_deck), one run folder each, named for what it holds. CI runs `.ci/run`, which installs its build tools with apt-get where they are missing, checks the image's tools, builds, runs `make test` and `signoff run` on each configuration, and prints `signoff/pending`.

## Registers

| Address | Name | Fields |
| --- | --- | --- |
| 0 | RATIO | n[4:0], 8 to 16. Other values, and a ratio whose calibration failed, are refused, the old ratio kept and STATUS.err set |
| 1 | DROOP | thr[2:0] (1.25% a step, 0 off), stretch_en[3]. A write during calibration takes effect after it, and a threshold change relocks both lines in turn |
| 2 | CTRL | recal[0] (reads as calibration running), band_override[1]. The stored bands hold only near the die temperature at which they were calibrated, and a calibration at one end of -40 to 125 C does not hold at the other. The logic never recalibrates by itself, so recal must be set once the die temperature has moved far from that of the last calibration |
| 3 | BAND | band[3:0] for the current ratio, read and override |
| 4 | STATUS | lock[0], lol[1], cal_done[2], cal_fail[3], dll_lock[4], err[5]; a read clears lol and err |
| 5 | PUMP | icp[3:0] for the current ratio, read only; sixteen codes from 22.2 to 69.4 uA at tt, rising in the order 0 to 3, 8 to 11, 4 to 7, 12 to 15 |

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
