# Stale codes at the 5% setting, attempt 3

## Change

The sense case of the line fit's deck takes its period from the measured delay at len 4, 90 ps short of it, in place of a fixed 1.72 ns, so that its ramp crosses the decision at any corner (commits d84bff9 and ca6d4f0). At tt the decision times became 87.2 ps on a rising dl_out and 119.6 ps on a falling one, against 83.5 and 117.9 ps before, which is within the ramp's resolution of about 2.5 ps on the rising edge.

## Runs

- `signoff sim signoff/wale.toml logic --corner tt --out build/stale3/logic3` on a copy of the tree at d84bff9 stopped in the block decks with "sense case gave no clean early-to-late change on the rising edge". The measured delay was kept in a vector, which the next run's plot no longer held, so the sense case ran at the 5 ns period of the delay cases. Commit ca6d4f0 passes it through a shell variable.
- The same command with `--out build/stale3/logic4` on a copy of the tree at ca6d4f0.

## Figure

stale_codes passed. The write of 10 with thr at 4 tripped at 5.49% in its first locked cycle (5.61% on the live codes at N = 14), and the write of 16 with thr at 2 at 2.62% (2.77% on the live codes). supply_step passed as well, because no hop was reached.

ratio_writes_and_droop failed instead ("a 3.5% droop did not stretch at N = 11"). N = 16 ran at len 1, fine 98 when the case began, and the write of 11 loaded len 2 at fine 137. That line is about 25% short of one period at N = 11, where the fit puts the flip at len 3 near fine 180, and the DLL was still walking up one code every 32 cycles when the droop came. We read this as the offset carried across a hop with the nominal step of 136 codes, but did not trace it through the logic. The bench took 18.09 CPU minutes on a loaded machine, with 643 s of wall time in the block decks.

Attempts 2 and 3 differ only by 3.7 ps in one decision time, and each failed a different case. Both failures come from the fixed step at a length hop (doc/notes/logic-dll-hop.md), which the lock positions reach or miss by a few codes.
