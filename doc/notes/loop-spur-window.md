# Spur and period deviation window of the in-lock run

## Seen

The reference spur of the first in-lock runs was fitted over the last four reference cycles of a run that started 200 ps off lock, and the fit kept whole spur periods only up to the edge before the window's end, so it used 2.94 reference cycles. In the same tt, ss_1v71_125c and ff_1v89_m40c runs the spur moved from -47 to -74 dBc with the window and the detrending.

## Cause

- The phase error was still decaying through the measured cycles, and the fitted line and harmonics took up the decay differently for each window.
- `spur_dbc` dropped the last edge of a record of exactly whole periods.

## Fix

- The quiet run of the whole transistor deck starts from the settled filter state at the settling run's final phase error, and spur, period deviation and power are taken over its last eight reference cycles, with every clk_tile edge from the first edge after the window's first reference edge (129 edges at N = 16).
- `spur_dbc` keeps the last edge and allows a record to fall a hundredth of a period short of whole periods.
- Known-answer tests check the spur on exactly four and eight cycles at two phases, a record 2 ps short, a displaced last edge, and period deviation set by the first or the last period. A test compares the fit with the sideband of an FFT of a sampled clock of the same four and eight cycles, to within 0.5 dB.
