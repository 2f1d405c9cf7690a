# WALE datasheet

WALE is an integer-N charge-pump PLL with a five-stage differential ring, for the per-tile clocks of a many-tile accelerator on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into 400 to 800 MHz at the three corners of the results table. At the crossings of the process, supply and temperature ranges its bands do not reach every ratio yet (see Open rows). The ring's ten phases feed a glitch-free picker that drives the tile clock. Two delay lines on the tile supply watch for a droop. Each is locked to one clock period by a digital DLL with its own threshold switched in, and detects with the threshold switched out. When the tile supply droops past the threshold, a line asks the picker to stretch the clock by one phase step (10% of the period) each cycle, until the picker is back at phase 0. Feedback is taken from phase 0 ahead of the picker.

Every analog block is a transistor subcircuit with junction areas and estimated wire loads. The logic is SystemVerilog, and its lock and loss-of-lock part is co-simulated in the closed loop. No layout has been drawn, so no figure below comes from an extracted layout. Each figure names its run and says whether it comes from the schematic or the model.

## Ports of wale_top

| Port | Direction | Description |
| --- | --- | --- |
| ref | input | 50 MHz reference through a 50 ohm source, 100 ps edges |
| clk_tile | output | Tile clock into its first buffer stage (a sky130_fd_sc_hd__clkbuf_16 input and 100 fF) |
| ref_clk, fb_clk | output | Buffered reference and divider output, to the logic |
| wide | output | An up or dn pulse of the last reference cycle was wider than the PFD's window |
| seen_a, seen_b | output | A launch of line A or B read late since its clear went low |
| stretch | output | Stretch in progress |
| n[4:0] | input | Divide ratio, 8 to 16 |
| band[3:0] | input | Capacitor band, 0 fastest |
| icp[3:0] | input | Pump current code, 22.2 to 69.4 uA over sixteen codes in steps of 6 to 10% (code 4 40.9 uA), rising in the order 0 to 3, 8 to 11, 4 to 7, 12 to 15 |
| hold | input | Both pump sources off |
| preset, vpreset[3:0] | input | Connect the filter to a ladder tap, 0.4 + 0.1 k V for code k up to 10, 1.4 V above |
| rst_n | input | Reset of the divider and picker |
| stretch_en, clk_en | input | Stretch request enable, tile clock gate |
| detect_a, detect_b | input | Stretch requests of line A or B enabled, low while that line is in its read window |
| clear_a, clear_b | input | Clear and hold low seen_a or seen_b |
| len_a[3:0], fine_a[7:0] | input | Length (nine taps) and fine code of line A |
| len_b[3:0], fine_b[7:0] | input | Length and fine code of line B |
| thr[2:0] | input | Threshold of both lines, 1.25% of droop a step, 0 none |
| thr_on_a, thr_on_b | input | Threshold switched into line A or B |
| vdda, vssa | supply | Quiet analog supply, 1.8 V within 5% |
| vtile | supply | Watched tile supply |

The control inputs are driven by `wale_logic` at vdda levels. The logic's registers are given in the README.

## Droop detector

Each line is launched from its own buffered copy of ph0. The launch flops of the two lines form a Johnson counter, so each line carries ph0 divided by four and line B launches one ph0 cycle after line A. A line's sense amplifier compares the line output with the launch state at every rising edge of ph0 and reads late when the delay lies between T and 4T, taking late from either reading of a launch.

- In lock, both lines detect with their threshold switched out. A line then runs faster by the threshold's share and reads late only when vtile has drooped past the threshold. Either line's late reading requests a stretch.
- Every 16 reference cycles one line takes its turn. The logic lowers its detect input, switches its threshold in for a read window, reads two consecutive launches (one of each edge, late if either is late), steps its fine code by one and switches the threshold out. The other line keeps detecting, so the wait for a launch stays at 0 to 1 cycle.
- A window is postponed while the other line reads late, so a droop does not drag the DLL, but at most eight times in a row, so a held supply step is still tracked.
- Near either end of the fine range the DLL moves to the next length at the fine code that keeps the delay, and stretch requests are masked in that cycle. A ratio write loads the new ratio's stored codes, corrected by the drift of the ratio being left.

A line's lock point and its trip point are read by the same devices, so its mismatch, edge asymmetry and sense-amplifier offset cancel, and no trim is needed. The threshold of code k slows each segment up to the tap by k times 1.25% times the line's supply sensitivity, through headers that cut each stage's pull-up drive, so that its share is designed to stay within 0.1 point over the fine range. The fine step is designed for at most 0.18% of the delay, which keeps the DLL's dither within 0.2 points of trip. Neither target is met yet. The fine DAC is built of unit devices and steps forward on both launches at every corner, but its largest step is 0.29 / 0.22 / 0.44% of the delay at tt / ss / ff, the code-2 share spreads 0.16 to 0.57 points over the fine range, and codes 3, 5, 6 and 7 do not scale with k (line deck, nominal, build/line_*_p8; dline-targets in `signoff/pending`).

## Phase picker

Each phase has its own select stage, and the selects form a one-hot ring. A select is set or cleared only while its own phase is low, so the NAND-NAND combiner never passes a partial pulse, and moving the select from phase k to k+1 between two rising edges lengthens that output period by T/10. Once the select has left phase 0 it steps forward every cycle until it is back at phase 0, and a request still present then starts the next turn at once.

The stretch request is (late_a and detect_a) or (late_b and detect_b), gated by stretch_en and rst_n. Each line's static inputs form one enable, so a late input meets only a two-high gate. The request passes two synchronizer flops, the first on the rising edge of ph7 and the second on the rising edge of ph0. Near the trip a sense amplifier's decision settles up to about 0.65 ns after ph0 rises (0.52 T at 800 MHz), so the first flop waits until 0.7 T, and the second flop still settles within 0.3 T of ph0 at every corner. clk_en passes two flops of its own and closes the gate by masking phase 0, so a turn in progress runs to its end and clk_pick stays low. Every dynamic node has a keeper.

Every phase leaves the ring with the same load, so the ten steps of a turn are equal. ph0 clocks the divider, both delay lines and both sense amplifiers in wale_top and runs on a 100 um route there (20 fF estimated). Each of ph1 to ph9 drives a dummy inverter of the same total gate width and a 20 fF dummy route inside wale_vco.

## Loop

| Quantity | Value | Source |
| --- | --- | --- |
| Icp | 22.2 to 69.4 uA over sixteen codes at tt, up and down within 0.30% from 0.4 to 1.4 V at tt, 0.27% at ff and 1.52% at ss (top code at 1.4 V, where its up current is 6% below its value at 0.9 V) | schematic, cp deck, build/cp_tt, cp_ss_1v71_125c and cp_ff_1v89_m40c |
| R, C1, C2 | 12 kohm, 40 pF, 0.8 pF (kit xhigh_po and MIM); fitted 12.0 kohm, 40.5 pF, 0.836 pF at tt | schematic, model bench fit |
| Preset ladder | taps within 0.22 mV, vctrl within 1 mV of a tap 2.5 to 5.1 us after the switch closes | schematic, benches/lpf.sp, three corners |
| Kvco | 0.602 per volt relative at 800 MHz, tt | schematic, loop bench open-loop run of the CI run of commit ff02189 |
| PFD reset delay | 330 / 421 / 263 ps (tt / ss / ff) | schematic, model bench |
| Lock window | wide set at ±0.78 / ±1.05 / ±0.45 ns of phase error (tt / ss / ff) | schematic, model bench |
| Divider delay from ph0 | 386 / 499 / 308 ps (tt / ss / ff) | schematic, model bench |

## Results

Every figure is on the schematic with estimated wire loads, or on the model fitted to the block decks at the same corner, and names its run. Unless a row names a single-bench run (`signoff sim`, by its run folder), the figures come from the clean-clone CI run of commit ff02189. The closed loop is the specification's two-run fallback (see the README).

A band's edges are its frequencies at vctrl 0.4 and 1.4 V, and a ratio's margin is its distance to the nearer edge as a share of its frequency. The band margin row takes, for each ratio, the band with the widest margin. The calibration picks its band by count and can place a ratio in a neighbouring band with less margin, and the vco bench does not give that band's margin.

| Figure | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| Band margin, every ratio, in the band with the widest margin for that ratio | at least 3% | 25.0% | 12.8% | 33.7% | vco bench, schematic |
| Lock time from a 2 ns error | at most 2 us | 1.002 us | 1.463 us | 1.242 us | loop bench, settling run (behavioural ring and divider) |
| Count errors in lock | 0 | 0 | 0 | 0 | loop bench, sign and quiet runs, schematic |
| Wrong-way cycles in the sign run (up, down judged) | 0, at least five of each | 0 (6, 6) | 0 (6, 6) | 0 (6, 6) | loop bench, sign run, schematic |
| Model against transistors on phase steps | at most 20% | 3.15% | 5.65% | 2.97% | loop bench, sign run against the model |
| Quiet-run drift of the phase error | at most 0.5 ps a cycle | -0.02 ps | +0.33 ps | +0.45 ps | loop bench, quiet run, schematic |
| Reference spur at 800 MHz | at most -32 dBc | -49 dBc | -77 dBc | -59 dBc | loop bench, quiet run, schematic |
| Period deviation, peak to peak (half-rate share) | at most 20 ps | 3.81 ps (0.38 ps) | 0.84 ps (0.10 ps) | 8.89 ps (1.67 ps) | loop bench, quiet run, schematic |
| Power at 800 MHz, vdda and vtile | at most 16 mW | 5.06 mW | 4.70 mW | 5.60 mW | loop bench, quiet run, schematic; ss and ff (no row) from the clean-clone CI run of commit de64c8b, whose loop deck is that of ff02189 |
| Shortest pulse, eight mismatch samples | at least 45% | 46.9% | 46.3% | 45.2% | picker bench, schematic |
| Irregular periods, eight mismatch samples | 0 | 0 | 0 | 0 | picker bench, schematic |
| Stretch step through wale_top, two turns at 800 MHz, nominal (the project's row top_stretch_step) | at most 1.5 points | 0.60 points | 0.31 points | 1.13 points | top_stretch bench, schematic, build/top_stretch_tt_filter_held, top_stretch_ss_1v71_125c_filter_held, top_stretch_ff_1v89_m40c_filter_held |
| Picker latency at clk_pick, nominal | | 1.60 cycles | 1.69 cycles | 1.53 cycles | picker bench, schematic, build/picker_tt_duty, picker_ss_duty, picker_ff_duty |
| Second synchronizer flop settled after ph0, nominal | within 0.3 T (375 ps) | 221 ps | 288 ps | 172 ps | the same runs |
| Ratio settling to 0.1%, worst write | at most 2 us | 1.36 us | 1.38 us | 1.34 us | model bench |
| Loop bandwidth over ratios (stretch row) | 2.8 to 4.2 MHz | 3.11 to 3.60 MHz | 4.41 to 5.11 MHz | 2.67 to 2.81 MHz | model bench |
| Peaking (stretch row) | at most 1 dB | 0.92 dB | 0.61 dB | 1.30 dB | model bench |
| Logic bench cases, failures | at least 6, none | 15, none | | | logic bench, RTL around the model at tt |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

The bias reference reaches its working point after any supply ramp from 0 V in the project's row bias_start (`signoff run signoff/wale_crossings.toml` on commit 9149e9e, schematic). Over tt, ss and ff with both passive pairings, -40 to 125 C, 1.71 to 1.89 V and ramps of 1 ns to 100 us, the settled currents lie within 1.7e-5% of the operating point in all 135 runs. ib_cp spans 5.9 to 18.1 uA and ib_vco 12.9 to 38.2 uA over those runs, and the core draws 23 to 71 uW.

Power is a row at tt only. A quiet run that drifts by more than 0.5 ps a cycle is not in lock, and its spur, period deviation and power are withheld. Each quiet run starts at the settling run's final phase error and has three lead cycles before its eight measured ones. With the fourth pump bit the logic bench's gain_at_corners case holds 0.955 to 1.029 of the design gain at the three corners' Kvco. The calibration of all nine ratios takes about 786 us on the model at tt (build/model_tt), because each count waits 6.4 us for the filter ladder.

## Open rows

These rows are not met yet, or not yet run by signoff, and stand in `signoff/pending` with their reasons.

| Row | Limit | Best figure | Run |
| --- | --- | --- | --- |
| stretch_step | at most 1.5 points, every corner with mismatch | 1.49 to 4.58 / 1.87 to 4.20 / 1.88 to 4.04 points over eight mismatch samples (tt / ss / ff); nominally 0.60 / 0.31 / 1.13 points through wale_top | picker bench, schematic, samples from the CI run; nominal figures from the top_stretch bench (row top_stretch_step), build/top_stretch_tt_filter_held, top_stretch_ss_1v71_125c_filter_held, top_stretch_ff_1v89_m40c_filter_held |
| detector_trip | 1.5 to 3.5% at the 2.5% setting, every corner with mismatch | 35 of 36 runs: 2.01 to 2.20 / 2.66 to 2.85 / 1.94 to 2.14% with 1.25 ns and 2.28 to 3.58 / 1.86 to 2.13 / 3.15 to 3.51% with 2.5 ns (tt / ss / ff); two runs above 3.5% | detector bench, schematic, clean-clone CI run of commit 5592068, which registered it; `detector_deck` since |
| line_shortest | at most 1.25 ns | 0.832 to 0.896 / 1.085 to 1.178 / 0.649 to 0.698 ns (tt / ss / ff) over 35 runs | the same run |
| line_longest | at least 2.5 ns | 7.31 to 7.49 / 10.55 to 10.81 / 5.33 to 5.45 ns (tt / ss / ff) over 35 runs | the same run |
| detector_droop30 (the project's own row) | 0 launches read early under a held 30% droop, ss_1v71_125c, 1.25 ns | 0 in the row's nominal run; one early launch in mismatch sample 6, and sample 5 stopped when line B's output stopped switching under the droop | the same run |
| detector_trip_5pct (stretch) | 4 to 6% | 4.07 to 6.25% over 35 runs | the same run |
| Range at the crossings (band margin, every ratio) | at least 3% at every crossing of the process, supply and temperature ranges | fails now, in words only, because the vco bench has not been run at the crossings in this configuration. At slow and cold corners (ss, 1.71 V, -40 C) the fastest band at 1.4 V stays below the upper ratios, so they are out of reach. At fast and hot corners (ff, 125 C, 1.71 and 1.89 V) the slowest band at 0.4 V stays above N = 8 and 9, and at ss with low passives (1.71 V, 125 C) above N = 8, so the lowest ratios are out of reach | not run |
| random_jitter | at most 15 ps rms | not built | jitter estimate, with the drawn ring |
| flow_drc, flow_antenna, flow_setup, flow_hold | no violation, no negative slack | not built | stock OpenROAD flow |
| peaking, loop_bandwidth (stretch) | at most 1 dB, 2.8 to 4.2 MHz | 1.30 dB at ff, 5.11 MHz at ss | model bench, CI run |

## Blocks

| Cell | Contents |
| --- | --- |
| wale_bias | Constant-gm reference with xhigh_po resistor and a start-up kick that sinks the pfet mirror's gate, 10 uA and 20 uA sinks (9.65 and 20.8 uA at tt) |
| wale_refbuf | Inverter pair |
| wale_pfd | Precharged edge flops, NAND and inverter reset path, lock-window flop |
| wale_cp | Current steering into vctrl or a dump node held by a class-AB buffer, replica amplifier, 4-bit current code, hold |
| wale_lpf | R, C1, C2, an eleven-tap ladder and its 4-bit tap select and preset gate |
| wale_vco | V-to-I, five starved differential stages with NMOS latches, 4-bit MIM bands whose switched-off plates are held at their tap by a pfet, ten cross-coupled phase buffers |
| wale_div | 5-bit TSPC counter loaded at terminal count, ratio latches open only after the rising edge of fb_clk |
| wale_picker | Ten select stages on their own phases with keepers on every dynamic node, NAND-NAND combiner, stretch request from both lines masked by detect_a and detect_b, request synchronizer, clock gate |
| wale_dline | Its own ph0 buffer, launch flop on vtile (the flops of lines A and B form a Johnson counter), line on vtile with a one-level nine-tap select and 8-bit fine loads of unit devices, threshold as a drive reduction in every segment up to the selected tap switched by thr_on, level shifters |
| wale_sapd | Launch-state latch, XOR, StrongARM latch and SR latch, and a seen flag held until clear |
| wale_outbuf | Two inverters into the tile's clkbuf_16 |
| wale_top | The blocks above with two lines and two sense amplifiers, and dummy loads on ph1 to ph9 that match ph0's fan-out beyond the picker |

Each block's own deck in `benches/` gives its figures, and the design notes in `doc/notes/` record what failed on the way.
