# Loop model

The loop model (`model/loop_model.py`) steps the PLL from edge to edge. Between two events the pump current is constant, so the filter (R in series with C1, C2 shunt) is solved in closed form, and with the preset switch closed the ladder's source resistance and the two switches make a second linear network that is solved through its eigenvalues. No fixed-step integrator is used. The ring's phase is the integral of f(band, vctrl), with f taken linear about the segment's mean control voltage, so an fb edge is found by a root search on the closed-form phase. The divider gives an fb edge every N ring edges plus its delay, the tri-state PFD resets both outputs one reset delay after the later edge, and `wide` is set in the reference cycle in which an up or dn pulse outlasts the lock window. While a source is on, a segment lasts at most 0.5 ns, so the pump current follows its measured dependence on vctrl and stops at the rails. With the pump held or the preset closed, a segment runs to the next event and is cut only where vctrl moves more than 2 mV (doc/notes/model-preset-segments.md). A first fb edge that comes before the first reference edge starts its dn pulse there (doc/notes/model-first-cycle.md).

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
- Phase step: phase error per reference cycle for a given start error and a list of reference steps, for the comparison with the transistor sign run.
- Start-up: the sequencer of the logic, with its bias wait, handshakes, 320-cycle preset waits, band counts, gain counts, release from the preset state, DLL length scan, fine searches and trim (doc/notes/model-startup.md). A cold start runs the calibration of every ratio after the bias wait, as the logic does, and the figure is an estimate.

The current code follows the logic's rule (doc/notes/model-gain-calibration.md). The gain is counted with the pump held, and where the code runs out at either end the band on the other side of the target is counted as well and the nearer gain kept. The loop then runs with the currents measured at the corner, so a corner shift of the pump current shows in the bandwidth but not in the code.

## Results

Figures of the `model` bench from the block decks on the schematic, one run at each corner (`signoff sim signoff/wale.toml model --corner C`, run folders build/model2/tt3, ss3 and ff3). Bandwidth and peaking are the worst over the ratios, settling the worst over the 72 writes, and the start-up figures are the estimates described above.

| Figure | tt | ss_1v71_125c | ff_1v89_m40c | Limit |
| --- | --- | --- | --- | --- |
| settle_us | 1.26 | 1.44 | 1.24 | at most 2 |
| bandwidth_mhz | 3.03 to 3.66 | 3.65 to 5.63 | 2.63 to 2.92 | 2.8 to 4.2 |
| peaking_db | 0.94 | 0.68 | 1.31 | at most 1 |
| cold_start_us | 787.7 | 1062 | 783.9 | |
| bench_cpu_minutes | 5.6 | 4.3 | 5.0 | |

The misses at ss and ff are explained in the note on the loop bandwidth at the slow and fast corners. The runs were made beside other benches, so the CPU minutes are high by an unknown share.

## Known-answer tests

`tests/test_loop_model.py` checks the filter against a hand-solved constant current and against a matrix exponential with the preset closed, the step outputs (edges, count, window, sense amplifiers, the ratio change on the fb edge, hold, a missing reference, preset), the closed loop against the continuous type-II loop when the loop is slow enough for sampling not to matter, the phase step against the continuous error response, a falling tuning curve that must be caught, and parameter files that are missing or garbled. The fits in `model/blocks.py` are checked on synthetic data with known values.

## Simulation hazard

The operating point of wale_lpf with the preset closed lands on false solutions for some tap codes (for example -0.66 V at code 1 in one run at tt), although the ladder and mux are correct. The filter deck therefore reads the taps from transients. The DC sweeps of the pump are kept in a deck of their own, because an open filter node in the same deck made every code change fall back to gmin stepping and tripled the run time.
