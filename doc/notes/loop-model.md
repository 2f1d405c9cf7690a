# Loop model

The loop model (`model/loop_model.py`) steps the PLL from edge to edge. Between two events the pump current is constant, so the filter (R in series with C1, C2 shunt) is solved in closed form, and with the preset switch closed the ladder's source resistance and the two switches make a second linear network that is solved through its eigenvalues. No fixed-step integrator is used. The ring's phase is the integral of f(band, vctrl), with f taken linear about the segment's mean control voltage, so an fb edge is found by a root search on the closed-form phase. The divider gives an fb edge every N ring edges plus its delay, the tri-state PFD resets both outputs one reset delay after the later edge, and `wide` is set in the reference cycle in which an up or dn pulse outlasts the lock window. While a source is on, a segment lasts at most 0.5 ns, so the pump current follows its measured dependence on vctrl and stops at the rails.

`Loop.step` runs one reference period and returns the fb edges, their count, `wide`, the two sense-amplifier readings, the phase error, vctrl and the mean ring frequency over the period. A change of n, band or icp takes effect on the first fb edge after `fb_change_after_s`, as the divider loads its ratio only after an fb edge. A sense amplifier reads late when the line delay lies between one and two ring periods, because the line carries ph0 divided by two.

## Parameters

Every parameter is measured at the corner of the run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, by `model/blocks.py`.

| Parameter | Deck | Method |
| --- | --- | --- |
| Icp up and down, every code | benches/model_pump.sp | DC sweep of vctrl from 0.2 to 1.6 V, held by a source on the filter's own node, up or dn static |
| R, C1, C2 | benches/model_filter.sp | AC impedance at vctrl from 10 kHz to 1 GHz, least-squares fit |
| Ladder taps, preset resistances | benches/model_filter.sp | 8 us transient per code, then a 10 uA step into vctrl read at vctrl and C1 |
| PFD reset delay, lock window | benches/model_pfd.sp | In-phase cycle for the reset, four phase errors of each sign 0.25 ns apart for the window, pump as load |
| Divider delay | benches/model_div.sp | ph0 at 800 MHz, N = 16, PFD input as load |
| Band curves | benches/vco.py tuning | Eight bands at 0.9 V, then 0.6, 0.9 and 1.2 V in the band that the search picks for each ratio |
| Line delay | benches/model_line.sp | Sixteen cases: every length, fine span, threshold codes 2, 4 and 7, trim span, vtile at 0.95 and 1.05 |

The mid frequency of the bands that are not simulated comes from a fit of the period to a constant, the four bit loads and a square term in the band code, which is within 0.3% of the full tuning table at tt. Those bands take the shape of the nearest measured band. The bench prints `unmeasured_band_choices`, which counts the ratios whose band was not measured in full. It was 0 in the runs below.

The delay line is measured only when the logic bench asks for it, because the `model` rows do not need it and its sixteen cases take about three CPU minutes at tt. The fine, threshold and trim loads are taken as shares of the delay at length 4 and applied at every length.

## Analyses

- Settling: the loop is settled at the old ratio, the write reaches the divider two reference cycles later, and the time runs from the write until the ring frequency, averaged over each reference period, is within 0.1% and stays there for 2 us. The worst of the 72 writes between ratios 8 and 16 is printed.
- Bandwidth and peaking: the settled loop is given a 1 ps reference step of each sign, the fb response is differenced to an impulse response and transformed on the unit circle. This is the sampled response of the event model itself, linearized only by the small step. Both the lowest and the highest bandwidth over the ratios are printed under the row's name.
- Phase step: phase error per reference cycle for a given start error and reference step, for the comparison with the transistor run.
- Start-up: a sequencer of our own presets vctrl to the 0.9 V tap, runs five band trials of 128 cycles, presets the 0.8 and 1.0 V taps for the two gain counts of 1024 cycles, presets back to mid and releases the loop. Lock is taken when 32 cycles in a row have no wide pulse and the phase error stays within 50 ps of its final value. The cold start does this at N = 16 alone, and the calibration does it for every ratio and then for N = 16. Both figures are estimates. They leave out the bias start-up, the DLL acquisition and the detector trim, and a preset is taken as done when both filter nodes are within 5 mV of the tap.

The current code follows the plan's rule. The gain is counted as the sequencer would, and the code is the one whose nominal current (42 uA at code 4 in 12% steps) holds Icp Kvco / N nearest to 42 uA times 0.6/V times fref. The loop then runs with the currents measured at the corner, so a corner shift of the pump current shows in the bandwidth.

## Results

Figures of the `model` bench from the block decks on the schematic, one run at each corner (`signoff sim signoff/wale.toml model --corner C`) on the committed blocks. Bandwidth and peaking are the worst over the ratios, settling the worst over the 72 writes, and the start-up figures are the estimates described above.

| Figure | tt | ss_1v71_125c | ff_1v89_m40c | Limit |
| --- | --- | --- | --- | --- |
| settle_us | 1.30 (15 to 13) | 1.30 (15 to 13) | 1.20 (9 to 8) | at most 2 |
| bandwidth_mhz | 3.00 to 3.46 | 3.63 to 4.94 | 2.58 to 2.85 | 2.8 to 4.2 |
| peaking_db | 0.94 | 0.69 | 1.34 | at most 1 |
| cold_start_us | 63.1 | 67.7 | 60.7 | |
| calibration_us | 623 | 652 | 593 | |
| bench_cpu_minutes | 3.9 | 4.7 | 4.6 | |

The misses at ss and ff are explained in the note on the loop bandwidth at the slow and fast corners. The runs were made on a machine with a load near 9 on 8 cores, so the CPU minutes are high by an unknown share, and they are above the 3 minutes a corner of the plan. The band curves take about half of it and the pump deck a sixth.

## Known-answer tests

`tests/test_loop_model.py` checks the filter against a hand-solved constant current and against a matrix exponential with the preset closed, the step outputs (edges, count, window, sense amplifiers, the ratio change on the fb edge, hold, a missing reference, preset), the closed loop against the continuous type-II loop when the loop is slow enough for sampling not to matter, the phase step against the continuous error response, a falling tuning curve that must be caught, and parameter files that are missing or garbled. The fits in `model/blocks.py` are checked on synthetic data with known values.

## Simulation hazard

The operating point of wale_lpf with the preset closed lands on false solutions for some tap codes (for example -0.66 V at code 1 in one run at tt), although the ladder and mux are correct. The filter deck therefore reads the taps from transients. The DC sweeps of the pump are kept in a deck of their own, because an open filter node in the same deck made every code change fall back to gmin stepping and tripled the run time.
