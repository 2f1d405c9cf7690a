# Quiet run in lock at ss_1v71_125c, attempt 1

## Starting point

In the clean-clone CI run of commit 4583ceb the loop bench's quiet run drifted by -1.02, -3.93 and -0.02 ps a cycle at tt, ss_1v71_125c and ff_1v89_m40c, against at most 0.5, so spur and period deviation were withheld at tt and ss. The ring sped up through every run as its off band plates charged.

## Change

- Commit 3557547 holds each off band plate at its tap's level with a minimum pfet in wale_vco, and drops the ring warm-up (doc/notes/loop-band-plates.md).
- Commit 33e8361 starts the quiet run at the phase error that the settling run ends on, in place of the model's offset, and runs the whole deck at 50 steps a ring cycle.

## Run

`signoff sim signoff/wale.toml loop --corner C --out build/loop_C_final` at tt, ss_1v71_125c and ff_1v89_m40c on commit 1ee0f6d.

## Figure

| Corner | Start (ps) | Offset (ps) | Drift (ps a cycle) | Spur (dBc) | Period deviation (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | 31.6 | 31.6 | -0.07 | -51 | 3.89 |
| ss_1v71_125c | 30.1 | 34.6 | +0.52 | withheld | withheld (0.99) |
| ff_1v89_m40c | 25.6 | 49.3 | +0.40 | -58 | 7.59 |

## Reading

The ring no longer sets the drift. At ss the quiet run starts 4.5 ps short of the offset it settles to, and the slow loop at that corner (Kvco 0.37 a volt) has not worked it off by the measured cycles. At ff it starts 23.7 ps short, and the faster loop works most of it off in the lead. The settling run's behavioural ring and divider give its PFD other edges than the transistor divider does, which is the likely source of the difference.
