# Phase routes counted twice in wale_top

## Seen

A stretch through wale_top's own netlist (benches/top_stretch.py: ring, divider, picker and output buffer with the top's instance lines and wire loads, N = 16, two turns, nominal devices) missed the step by 5.77 points at tt. Every turn began with a period of 1.158 T and ended with one of 1.046 T. ph1 rose 182 ps after ph0 and ph0 rose 69 ps after ph9, against 125 ps for T/10. The picker bench gave 0.60 points at tt on the same blocks.

## Cause

ph1 to ph9 each carried two 20 fF route estimates, cw_ph1 to cw_ph9 in wale_top and the dummy routes CWD1 to CWD9 in wale_vco, while ph0 carried only cw_ph0. Both were meant to match ph0's 100 um route, so the route was counted twice, and ph0 led the other nine phases by about 50 ps. The picker bench runs wale_vco with its dummies and puts 20 fF on ph0 itself, so its phases were balanced. The loop bench runs the whole top with stretch off, where only ph0 reaches the output.

## Fix

cw_ph1 to cw_ph9 are removed from wale_top. The ring block keeps the route estimate for ph1 to ph9 beside its dummy gates, and wale_top keeps the one for ph0. tests/test_top_stretch.py checks that the wire estimates of both files give every phase the same total.

## Run

`signoff sim signoff/wale_top.toml top_stretch`, schematic. Before the fix, 5.77 points at tt (build/top_stretch_tt_double_load_settled), and with the bench's first search, which left the ring between 0.2% below and 1.8% above 800 MHz, 6.10 points at ss_1v71_125c and 5.39 at ff_1v89_m40c (build/top_stretch_*_double_load). After it, 0.60 / 0.31 / 1.13 points at tt / ss_1v71_125c / ff_1v89_m40c, both with vctrl held by a source through 1 kohm (build/top_stretch_*_settled) and with the top's filter holding it and the pump held (build/top_stretch_*_filter_held).
