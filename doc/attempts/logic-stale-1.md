# Stale codes at the 5% setting, attempt 1

## Starting point

In the logic bench at tt the stale_codes case tripped at 6.49% after the write of 10 with thr at 4 and vtile at 1.89 V, against 4 to 6%. The live codes at N = 14 before the write tripped at 6.28%. The model's line fit gave the code-4 loads 9.69% of the delay at every fine code.

## Change

Commit 8e9f2d7 changed the line fit (doc/notes/model-line-fit.md).

- Every load adds its own delay to the bare line, in place of a factor on the whole delay.
- The bare line and each load have their own supply factor at 0.90 to 1.10 of nominal, run as a power of vtile between the points.
- A line reads late when its delay is past one period plus the rise of the sense amplifier's buffered clock clk_d (89.1 ps at tt).

## Run

`signoff sim signoff/wale.toml logic --corner tt --out build/stale3/logic1` on the tree of that commit, with the committed wale_dline.

## Figure

stale_codes tripped at 6.12% after the write of 10, and 5.58% on the live codes at N = 14. With thr back at 2 the write of 16 tripped at 2.96%. The other ten cases passed, and the bench took 14.16 CPU minutes on a loaded machine.

The fit now followed the transistor line's delays within 5 ps at len 4, but a pair of lines with their sense amplifiers at the stale case's codes (build/stale3/sa) tripped at 5.44% where this fit gave 6.04%. The sense amplifier's decision time differs between the two output edges, which a single delay and lag cannot follow.
