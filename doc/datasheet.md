# WALE datasheet

WALE is an integer-N charge-pump PLL with a five-stage differential ring, for the per-tile clocks of a many-tile accelerator on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into 400 to 800 MHz. The ring's ten phases feed a glitch-free picker that drives the tile clock. A replica pair of delay lines on the tile supply, locked to one clock period by a digital DLL, asks the picker to stretch the clock by one phase step (10% of the period) each cycle when the tile supply droops, until the picker is back at phase 0. Feedback is taken from phase 0 ahead of the picker.

Every analog block is a transistor subcircuit with junction areas and estimated wire loads. The logic is SystemVerilog, and its lock and loss-of-lock part is co-simulated in the closed loop. No layout has been drawn, so no figure below comes from an extracted layout. Each figure names its run and says whether it comes from the schematic or the model.

## Ports of wale_top

| Port | Direction | Description |
| --- | --- | --- |
| ref | input | 50 MHz reference through a 50 ohm source, 100 ps edges |
| clk_tile | output | Tile clock into its first buffer stage (a sky130_fd_sc_hd__clkbuf_16 input and 100 fF) |
| ref_clk, fb_clk | output | Buffered reference and divider output, to the logic |
| wide | output | An up or dn pulse of the last reference cycle was wider than the PFD's window |
| late_ref, late_det | output | Sense-amplifier decisions of the reference and detect lines |
| stretch | output | Stretch in progress |
| n[4:0] | input | Divide ratio, 8 to 16 |
| band[3:0] | input | Capacitor band, 0 fastest |
| icp[2:0] | input | Pump current code, 26.2 to 57.2 uA in steps of about 12% (code 4 40.9 uA) |
| hold | input | Both pump sources off |
| preset, vpreset[3:0] | input | Connect the filter to a ladder tap, 0.4 + 0.1 k V for code k up to 10, 1.4 V above |
| rst_n | input | Reset of the divider and picker |
| stretch_en, clk_en | input | Stretch request enable, tile clock gate |
| len[3:0], fine[7:0] | input | Delay-line length (nine taps) and fine codes, shared by both lines |
| thr[2:0] | input | Threshold loads of the reference line, 1.25% of droop a step |
| trim[4:0] | input | Trim loads of the detect line (the reference line sits at mid trim) |
| vdda, vssa | supply | Quiet analog supply, 1.8 V within 5% |
| vtile | supply | Watched tile supply |

The control inputs are driven by `wale_logic` at vdda levels. The logic's registers are given in the README.

## Loop

| Quantity | Value | Source |
| --- | --- | --- |
| Icp | 26.2 to 57.2 uA over eight codes, up and down within 0.19% from 0.4 to 1.4 V at tt (0.68% at ss) | schematic, benches/cp.sp |
| R, C1, C2 | 12 kohm, 40 pF, 0.8 pF (kit xhigh_po and MIM); fitted 12.0 kohm, 40.5 pF, 0.836 pF at tt | schematic, model bench fit |
| Preset ladder | taps within 0.22 mV, vctrl within 1 mV of a tap 2.5 to 5.1 us after the switch closes | schematic, benches/lpf.sp, three corners |
| Kvco | 0.583 per volt relative at 800 MHz, tt | schematic, loop bench open-loop run |
| PFD reset delay | 330 / 421 / 263 ps (tt / ss / ff) | schematic, model bench |
| Lock window | wide set at ±0.78 / ±1.05 / ±0.45 ns of phase error (tt / ss / ff) | schematic, model bench |
| Divider delay from ph0 | 386 / 499 / 308 ps (tt / ss / ff) | schematic, model bench |

## Results

The loop, model and logic figures come from single-bench runs on the tree of this change (`signoff sim`, run folders build/loop3 at tt and ss, build/lead/loop3_ff at ff, build/model2, build/hop3 and build/detector3), and the vco and picker figures from the last clean-clone signoff run (commit 3f42f78), on the schematic with estimated wire loads, or on the model fitted to the block decks at the same corner. The closed loop is the specification's two-run fallback (see the README).

| Figure | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| Band margin, every ratio | at least 3% | 23.3% | 13.1% | 32.2% | vco bench, schematic, clean-clone run |
| Lock time from a 2 ns error | at most 2 us | 1.322 us | 0.863 us | 1.262 us | loop bench, settling run (behavioural ring and divider) |
| Reference spur at 800 MHz | at most -32 dBc | -65.4 dBc | -66.8 dBc | -58.8 dBc | loop bench, quiet run, schematic |
| Period deviation, peak to peak | at most 20 ps | 6.14 ps | 7.17 ps | 6.89 ps | loop bench, quiet run, schematic |
| Power at 800 MHz, vdda and vtile | at most 16 mW | 5.55 mW | 5.09 mW | 6.01 mW | loop bench, quiet run, schematic |
| Count errors in lock | 0 | 0 | 0 | 0 | loop bench, sign and quiet runs, schematic |
| Wrong-way cycles in the sign run (up, down judged) | 0, at least five of each | 0 (6, 6) | 0 (6, 6) | 0 (6, 6) | loop bench, sign run, schematic |
| Model against transistors on phase steps | at most 20% | 11.7% | 11.8% | 9.22% | loop bench, sign run against the model |
| Shortest pulse, eight mismatch samples | at least 45% | 47.5% | 45.5% | 46.9% | picker bench, schematic, clean-clone run |
| Irregular periods, eight mismatch samples | 0 | 0 | 0 | 0 | picker bench, schematic, clean-clone run |
| Synchronizer settle after ph0, worst sample | within 0.3 T (375 ps) | 234 ps | 305 ps | 186 ps | picker bench, schematic, clean-clone run |
| Picker latency at clk_pick, worst sample | | 1.81 cycles | 1.89 cycles | 1.75 cycles | picker bench, schematic, clean-clone run |
| Ratio settling to 0.1%, worst write | at most 2 us | 1.26 us | 1.44 us | 1.24 us | model bench |
| Loop bandwidth over ratios (stretch row) | 2.8 to 4.2 MHz | 3.03 to 3.66 MHz | 3.65 to 5.63 MHz | 2.63 to 2.92 MHz | model bench |
| Peaking (stretch row) | at most 1 dB | 0.94 dB | 0.68 dB | 1.31 dB | model bench |
| Logic bench cases, failures | at least 6, none | 11, 0 | | | logic bench, RTL around the model at tt (build/hop3/logic1) |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

Power is a row at tt only. The calibration of all nine ratios takes about 786 us at tt, because each count waits 6.4 us for the filter ladder, and a cold start about 788 us at tt, 1062 us at ss and 784 us at ff (model estimates that follow the logic's sequencer, with the bias wait, the DLL scan and the trim).

## Open rows

These rows are not met yet, or not yet run by signoff, and stand in `signoff/pending` with their reasons.

| Row | Limit | Best figure | Run |
| --- | --- | --- | --- |
| stretch_step | at most 1.5 points, every corner with mismatch | 0.39 to 0.57 points nominally, 1.21 to 3.19 points over 24 mismatch samples | picker bench, schematic, clean-clone run |
| detector_trip | 1.5 to 3.5% at the 2.5% setting, every corner with mismatch | 2.16 to 2.86% nominally at three corners and both periods; 1.91 to 4.51% over the six samples, 10 of 36 runs above 3.5%, 23 with the trim at an end of its range | detector bench, schematic, nominal runs build/detector3 and the 36 runs of the clean-clone CI run of commit ab4668f |
| line_shortest | at most 1.25 ns | 0.557 to 0.583 / 0.776 to 0.803 / 1.080 to 1.160 ns (ff / tt / ss), met in every run, not run by signoff since | the same runs |
| line_longest | at least 2.5 ns | 3.605 to 3.672 / 5.080 to 5.159 / 7.246 to 7.622 ns (ff / tt / ss), met in every run, not run by signoff since | the same runs |
| detector_trip_5pct (stretch) | 4 to 6% | 4.56 to 5.21% nominally; 4.11 to 7.11% over the six samples | the same runs |
| random_jitter | at most 15 ps rms | not built | jitter estimate, with the drawn ring |
| flow_drc, flow_antenna, flow_setup, flow_hold | no violation, no negative slack | not built | stock OpenROAD flow |
| peaking, loop_bandwidth (stretch) | at most 1 dB, 2.8 to 4.2 MHz | 1.31 dB at ff, 5.63 MHz at ss | model bench |

## Blocks

| Cell | Contents |
| --- | --- |
| wale_bias | Constant-gm reference with start-up, xhigh_po resistor, 10 uA and 20 uA sinks |
| wale_refbuf | Inverter pair |
| wale_pfd | Precharged edge flops, NAND and inverter reset path, lock-window flop |
| wale_cp | Current steering into vctrl or a dump node held by a class-AB buffer, replica amplifier, 3-bit code, hold |
| wale_lpf | R, C1, C2, an eleven-tap ladder and its 4-bit tap select and preset gate |
| wale_vco | V-to-I, five starved differential stages with NMOS latches, 4-bit MIM bands, ten cross-coupled phase buffers, dummy loads that match ph0's fan-out on the other nine phases |
| wale_div | 5-bit TSPC counter loaded at terminal count, ratio latches open only after the rising edge of fb_clk |
| wale_picker | Ten select stages on their own phases with keepers on every dynamic node, NAND-NAND combiner, request synchronizer with its own ph0 clock inverter, clock gate |
| wale_dline | Toggle launch flop, line on vtile with a one-level nine-tap select, 8-bit fine, threshold and 5-bit trim loads up to the selected tap, level shifters |
| wale_sapd | Launch-state latch, XOR, StrongARM latch and SR latch |
| wale_outbuf | Two inverters into the tile's clkbuf_16 |

Each block's own deck in `benches/` gives its figures, and the design notes in `doc/notes/` record what failed on the way.
