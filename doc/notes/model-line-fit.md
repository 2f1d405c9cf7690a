# Delay-line fit of the loop model

## Seen

In the logic bench at tt the 5% setting tripped at 6.28% on the live codes at N = 10 with vtile at 1.89 V. The model's line fit gave the code-4 threshold loads 9.69% of the delay, and placed the relock at threshold 4 (2.5 ns, len 4) at fine 144 with its trip beyond 5%, while the detector bench relocked at fine 194 and tripped at 4.46 to 4.66%.

## Cause

We ran the fit's deck over 25 cases at tt (build/stale3/explore) and a line pair with its sense amplifiers under a slow vtile ramp (build/stale3/sa). Four errors added up.

- The fit scaled the whole delay for each code, while the threshold loads add a fixed delay at a length (175.9 ps at fine 0 and 172.8 ps at fine 254, len 4).
- One supply factor served every load. From 1.80 to 1.71 V the bare line slows by 7.9%, the fine loads by 4.3% and the threshold loads by 5.6%.
- The lock was placed where the delay equals one period, while the sense amplifier decides after its clock edge.
- That decision time depends on the edge. A rising dl_out read late 84 to 86 ps past a period and a falling one 118 to 122 ps past it, and the line's two edges differ by up to 50 ps.

## Fix

Each output edge has its own fit, and the line reads late when either edge does. Each load adds its own delay, with its own supply factor at 0.90 to 1.10 of nominal. A sense case at the end of the deck gives each edge's decision time to within about 2.5 ps.

## Result

With the new fit (build/stale3/fit3) the relock at threshold 4 lands at fine 194 with a trip of 4.66%, against fine 194 and 4.46 to 4.66% in the detector bench, and the ramp case trips at 5.44% in both. The deck took 5.8 to 6.7 CPU minutes at tt, against 3.4 before.
