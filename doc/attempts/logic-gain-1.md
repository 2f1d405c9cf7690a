# Loop gain at the slow Kvco, attempt 1

## Starting point

In the clean-clone signoff run the logic bench's gain_at_corners case gave 0.860 of the design gain (42 uA times 0.6 per volt) at the ss Kvco (0.379 per volt at 800 MHz) and N = 16, against 0.92 to 1.08. Calibration had chosen band 2, whose ring runs 3.2% below 800 MHz at the mid tap, and the top pump code, which gives 57.2 uA. Band 2 would need 66.5 uA.

## What the logic can change

- The target. The code is chosen for the design gain, and a higher target cannot raise the top code's current.
- The rounding. The code nearest the target is chosen, and at the top code there is no nearer one.
- The band. The two bands either side of the target differ in relative Kvco by about their frequency step, because a band's gain goes with its frequency. At N = 16 and the ss Kvco, band 1 (6% above 800 MHz at the mid tap) has 0.415 per volt against 0.379 for band 2, so the top code gives 0.942 of the design gain there.

| Kvco | N | Faster band, top code | Slower band, top code |
| --- | --- | --- | --- |
| ss | 16 | 0.942 | 0.860 |
| ss | 12 | 1.018 | 0.956 |
| ss | 8 | 1.072 | 1.064 |

## Change

Where the chosen code is the top one and still short of the target, or the bottom one and still above it, calibration counts the gain again at the other band either side of the target (if that band is within the band search's 12.5% margin). It then keeps the band and code whose gain lands nearer the target. Ratios whose code does not run out take no extra time.

## Run

`signoff sim signoff/wale.toml logic --corner tt`, with the stale-offset and preset-settle changes of the same commit.

## Figure

gain_at_corners passed. Gain over design: 0.963 (tt, N = 16), 0.957 (tt, N = 8), 0.942 (ss, N = 16), 0.956 (ss, N = 8), 1.047 (ff, N = 16), 1.016 (ff, N = 8).

At ss and N = 16 the margin is 0.022, and the loop runs on band 1 about 0.14 V below the mid tap. A pump whose top code gives about 67 uA would let the slower band reach the design gain. Centring 12% steps on the design current, from about 25 uA (ff at N = 8 needs 25.4 uA) to 67 uA, needs a fourth code bit in wale_cp.
