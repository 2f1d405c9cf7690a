# Loop bench CPU time at ff, attempt 1

## Starting point

The loop bench took 68.9 CPU minutes at ff_1v89_m40c in the clean-clone CI run of commit 6281826, against 40. Its sign and quiet runs of the whole deck took 28.3 and 26.1 of them. Over the first 50 ns of the quiet run the deck took 6.8 Newton iterations a time point, and device evaluation took 271 of the 321 seconds of analysis (build/scratch/diag/base).

## Change

Each variant ran the same 50 ns of the ff quiet deck from its operating point, one change at a time, in build/scratch/diag.

| Variant | Iterations a point | Transient CPU (s) | Reading |
| --- | --- | --- | --- |
| as committed | 6.81 | 271 | |
| gshunt 1e-12 | 6.85 | 278 | no floating node sets the count |
| both lines' and sense amplifiers' clocks tied low | 5.37 | 202 | the edges running down the two lines add 1.4 |
| lines' clocks low, sense amplifiers clocked | 5.44 | 172 | the sense amplifiers add nothing |
| clk_en low | 7.81 | 281 | the tile clock path adds nothing |
| Gear, second order | 5.84 | 322 | 3406 points against 2382, 721 rejected |
| device bypass | 6.74 | 144 | half the time, but see below |

## Figure

Device bypass halved the run time, but it changed the ring. In the open-loop run at ff (build/loop_ff_bypass) the ring ran at 728 MHz from 15 to 50 ns against 800.4 without bypass, and slowed through the run. With vntol at 1e-5 and 1e-6 the ring ran at 708 and 728 MHz (build/scratch/open_bp_1e-5, open_bp_1e-6). Bypass was therefore not taken.

## Reading

No node that rings or hovers was found. The extra iterations at ff come from fast edges against the fixed step of 25 ps, in the two lines above all, which are part of the product and run at their lock codes. The tied-clock variants are diagnostics on a scratch copy of the top and not a change to the bench.
