# Stale codes at the 5% setting, attempt 2

## Change

Commit d0a6ff1 fitted each output edge of wale_dline apart (doc/notes/model-line-fit.md).

- The rising and the falling dl_out each have their own delays, load shares and supply factors.
- A sense case in the fit's deck ramps vtile at a 1.72 ns period and gives each edge's decision time. At tt the sense amplifier reads late once a rising dl_out comes more than 83.5 ps after one period, and a falling one more than 117.9 ps after it.
- A line reads late when either edge does.

## Run

`signoff sim signoff/wale.toml logic --corner tt --out build/stale3/logic2`, run in a copy of the tree at that commit (build/stale3/tree2), so that the committed wale_dline was measured while its trim loads were being changed in the shared tree.

## Figure

stale_codes passed. The write of 10 with thr at 4 tripped at 5.53% in its first locked cycle, and the live codes at N = 14 before it at 5.04%. With thr back at 2 the write of 16 tripped at 2.56%, against 2.73% on the live codes. The fit's trips at the detector bench's codes (tt, 2.5 ns, len 4) are 2.29% and 4.64%, against 2.26 to 2.66% and 4.46 to 4.66% in that bench.

supply_step failed instead ("stretch after the step back up"), so the bench still reports one failure of eleven. It took 16.25 CPU minutes on a loaded machine, of which the block decks took 555 s of wall time. The failure is in the DLL's length hop (doc/notes/logic-dll-hop.md).
