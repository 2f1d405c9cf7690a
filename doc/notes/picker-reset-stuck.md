# Reset left the clock running on phase 8

In the first version, reset only forced stage 0 to select and blocked new turns, so that a select already on another phase would run on to phase 0. The tt run of benches/picker.sp with rst_n pulled low in the middle of a turn showed clk_tile still switching at the end of the run (1.83 V peak in the last 5 ns), and one turn short of its ten stretched periods.

The forced stage 0 held its select, and that select clears stage 9 through its slave. The running select reached stage 8, could not be passed on to stage 9, and stayed there, so clk_tile followed phase 8 for as long as reset was held.

Reset now deselects stages 1 to 9 through their masters, so each one lets go at the next falling edge of its own phase and the pulse in flight is finished. Stage 0 is forced only once the gate flop has closed, so it never selects while another phase is still selected. The same run then ends the turn after three stretched periods with a full last pulse (0.52 of the period high), and clk_tile stays low for the rest of the reset.
