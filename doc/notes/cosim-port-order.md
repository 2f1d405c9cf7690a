# Port order of the d_cosim vectors

## Seen

The demonstration deck (benches/lock_cosim.sp) never saw lock rise from the co-simulated lock logic.

## Cause

d_cosim hands the first node of each list to the top bit of the vector. The deck listed its nodes from bit 0 upwards, so every input reached the wrong bit of the model.

## Fix

The decks list the inputs as `[fb_clk wide rst_n ref_clk]` and the outputs as `[lol lock]`.

| Bit | Signal |
| --- | --- |
| in[3] | fb_clk |
| in[2] | wide |
| in[1] | rst_n |
| in[0] | ref_clk |
| out[1] | lol |
| out[0] | lock |

## Result

Lock rises in the loop bench's settling run, which takes lock_time_us from it. The demonstration deck has not been run since the wrapper gained fb_clk and lol. The reset is released through two reference flops, so lock rises one reference cycle (20 ns) later than with the first detector, which had no synchronizer.
