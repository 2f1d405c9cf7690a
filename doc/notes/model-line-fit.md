# Delay-line fit of the loop model

## Seen

In the logic bench at tt the 5% setting tripped at 6.28% at N = 10. The model's line fit placed the relock at threshold 4 (2.5 ns, len 4) at fine 144 with its trip beyond 5%, while the detector bench relocked at fine 194 and tripped at 4.46 to 4.66%.

## Cause

The fit's deck over 25 cases at tt (build/stale3/explore) and a line pair under a slow vtile ramp (build/stale3/sa) showed three errors.

- The fit scaled the whole delay for each code, while the threshold loads then in the line added a fixed delay.
- One supply factor served every load. From 1.80 to 1.71 V the bare line slows by 7.9%, the fine loads by 4.3% and the threshold loads by 5.6%.
- The lock was placed where the delay equals one period, while the sense amplifier decides later, 84 to 86 ps past it for a rising dl_out and 118 to 122 ps for a falling one.

## Fix

Each output edge has its own fit, and the line reads late when either edge does. The fine and threshold parts carry their own supply factors. A sense case gives each edge's decision time to within about 2.5 ps.

## Result

With the new fit (build/stale3/fit3) the relock at threshold 4 lands at fine 194 with a trip of 4.66%, as in the detector bench, and the ramp case trips at 5.44% in both.

The trim, the threshold loads and the relock at each threshold went when the lines became self-locked. The threshold is now a drive cut through headers switched by thr_on, so the fit takes it as a share of the whole delay again. The rest of the fix stands, and the deck fits 22 cases in about 2 CPU minutes.
