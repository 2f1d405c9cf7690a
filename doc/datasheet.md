# WALE datasheet

WALE is an integer-N charge-pump PLL with a five-stage differential ring, for the per-tile clocks of a many-tile accelerator on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into 400 to 800 MHz. The ring's ten phases feed a glitch-free picker that drives the tile clock. A replica pair of delay lines on the tile supply, locked to one clock period, asks the picker to stretch the clock by one phase step (10% of the period) each cycle when the tile supply droops, until the picker is back at phase 0. Feedback is taken from phase 0 ahead of the picker.

This is the first cut. Every analog block is a transistor subcircuit, and the lock detector is the only logic written so far. Every figure below says which run made it and whether it comes from the schematic or a model. No layout has been drawn, so no figure comes from an extracted layout.

## Ports of wale_top

| Port | Direction | Description |
| --- | --- | --- |
| ref | input | 50 MHz reference through a 50 ohm source, 100 ps edges |
| clk_tile | output | Tile clock into its first buffer stage (a sky130_fd_sc_hd__clkbuf_16 input and 100 fF) |
| ref_clk, fb_clk | output | Buffered reference and divider output, to the logic |
| wide | output | An up or dn pulse of the last reference cycle was wider than about 1 ns |
| late_ref, late_det | output | Sense-amplifier decisions of the reference and detect lines |
| stretch | output | Stretch in progress |
| n[4:0] | input | Divide ratio, 8 to 16 |
| band[3:0] | input | Capacitor band, 0 fastest |
| icp[2:0] | input | Pump current code, code 4 about 41 uA, steps of about 12% |
| hold | input | Both pump sources off |
| preset, vpreset[1:0] | input | Connect the filter to a ladder tap (0.6, 0.8, 1.0 or 1.2 V) |
| rst_n | input | Reset of the divider and picker, released while the ring runs |
| stretch_en, clk_en | input | Stretch request enable, tile clock gate |
| len[2:0], fine[4:0] | input | Delay-line length and fine codes, shared by both lines |
| thr[2:0] | input | Threshold loads of the reference line, 1.25% a step |
| trim[3:0] | input | Trim loads of the detect line (the reference line sits at mid trim) |
| vdda, vssa | supply | Quiet analog supply, 1.8 V within 5% |
| vtile | supply | Watched tile supply |

The control inputs are driven by the logic at vdda levels. In the benches of this first cut they are tied to the rails.

## Loop

| Quantity | Value | Source |
| --- | --- | --- |
| Icp | 40.9 uA at code 4, up and down within 0.11% from 0.4 to 1.4 V | schematic, benches/cp.sp, tt |
| R, C1, C2 | 12 kohm, 40 pF, 0.8 pF (kit xhigh_po and MIM) | schematic |
| Kvco | 0.593 per volt relative in band 2 at 800 MHz | schematic, vco bench, tt |
| PFD reset pulse | 285 to 293 ps | schematic, benches/pfd.sp, tt |
| Lock window | wide set at ±0.8 ns of phase error (1.10 ns up pulse), clear at ±0.1 ns | schematic, benches/pfd.sp, tt |
| Divider delay from ph0 | 418 ps | schematic, loop bench open-loop run, tt |

## Results

The figures come from `signoff run` in a clean clone, on the schematic with estimated wire loads. The closed loop is the specification's two-run fallback (see the README).

| Figure | Limit | tt | ss_1v71_125c | ff_1v89_m40c | Run |
| --- | --- | --- | --- | --- | --- |
| Band margin, every ratio | at least 3% | 23.3% | 13.4% | 32.1% | vco bench |
| Top of band 0 at 1.4 V | | 1205 MHz | 1049 MHz | 1431 MHz | vco bench |
| Bottom of band 15 at 0.4 V | | 239 MHz | 233 MHz | 268 MHz | vco bench |
| Kvco at 800 MHz, relative | | 0.593 /V | 0.379 /V | 0.797 /V | vco bench |
| Ring and phase buffers at 800 MHz | | 2.04 mW | 1.88 mW | 2.28 mW | vco bench |
| Lock time from a 2 ns error | at most 2 us | 0.743 us | 0.743 us | 0.742 us | loop bench, settling run (behavioural ring and divider) |
| Reference spur at 800 MHz | at most -32 dBc | -59.5 dBc | -61.9 dBc | -49.2 dBc | loop bench, in-lock run |
| Period deviation, peak to peak | at most 20 ps | 2.16 ps | 2.07 ps | 2.94 ps | loop bench, in-lock run |
| Power at 800 MHz, vdda and vtile | at most 16 mW | 4.52 mW | 4.21 mW | 5.02 mW | loop bench, in-lock run |
| Static phase offset | | 31 ps | 40 ps | 23 ps | loop bench, settling run |
| Divider delay from ph0 | | 418 ps | 547 ps | 320 ps | loop bench, open-loop run |

Power is a row at tt only. Random jitter, the stretch and detector rows, ratio settling and bandwidth have no bench yet.

## Blocks

| Cell | Contents | MOSFETs |
| --- | --- | --- |
| wale_bias | Constant-gm reference with start-up, xhigh_po resistor, 10 uA and 20 uA sinks | 9 |
| wale_refbuf | Inverter pair | 4 |
| wale_pfd | Precharged edge flops, NAND and inverter reset path, lock-window flop | 88 |
| wale_cp | Current steering into vctrl or a buffered dump node, replica amplifier, 3-bit code, hold | 68 instances |
| wale_lpf | R, C1, C2, ladder and preset gates | 22 |
| wale_vco | V-to-I, five starved differential stages with NMOS latches, 4-bit MIM bands, ten buffered phases with matched loads | 146 |
| wale_div | 5-bit TSPC counter loaded at terminal count, ratio latched six periods ahead of the load | 221 |
| wale_picker | Ten select stages on their own phases, NAND-NAND combiner, request and gate synchronizers | 462 |
| wale_dline | Toggle launch flop, 34 lvt stages on vtile with an 8-tap mux, fine, threshold and trim varactors, level shifter | 210 |
| wale_sapd | Launch-state latch, XOR, StrongARM latch and SR latch | 41 |
| wale_outbuf | Two inverters into the tile's clkbuf_16 | 10 |

Each block's own deck in `benches/` gives its figures at tt, and the design notes in `doc/notes/` record what failed on the way.
