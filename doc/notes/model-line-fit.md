# Delay-line fit of the loop model

The loop model reads the two sense amplifiers of the detector from a fit of wale_dline, made by benches/model_line.sp at the corner of the run. The deck drives one line with its sense amplifier and synchronizer input as load. It measures the delay from the clock edge to dl_out for a rising and a falling output, at every length, over the fine, threshold and trim codes, and at 0.90 to 1.10 of the nominal tile supply.

## Seen

In the logic bench at tt the 5% setting tripped at 6.28% on the live codes at N = 10 with vtile 1.89 V, and the fit gave the code-4 loads a share of 9.69%. The detector bench at tt with tclk 2.5 ns relocked at threshold 4 from len 4, fine 254 to fine 194 and tripped at 4.46 to 4.66%, which a 9.69% share would not give. The fit placed that relock at fine 144 and its trip beyond the 5% droop that the fit covered.

## Cause

We ran the fit's deck with more codes and supplies (build/stale3/explore, tt, 25 cases), and a pair of lines with their sense amplifiers at fixed codes under a slow vtile ramp (build/stale3/sa, tt, 2 ns, len 4, fine 68). Four errors added up.

- The fit multiplied the delay at fine 0 by one factor for each code, so the threshold loads added a share of the whole delay. On the transistor line they add a fixed delay at a length. Code 4 adds 175.9 ps at len 4 with fine 0 and 172.8 ps with fine 254, where the fit gave 179 and 253 ps.
- The fit took one supply factor from the bare line for every load, and held it flat beyond 0.95 and 1.05 of nominal. The loads are less sensitive to vtile than the bare line. From 1.80 to 1.71 V the bare line slows by 7.9%, the fine loads by 4.3% and the threshold loads by 5.6%.
- The fit set the lock where the line delay equals one period. The sense amplifier decides after its clock edge, so the line locks past a period.
- That decision time depends on the edge. In the ramp the sense amplifier read late once a rising dl_out came more than 84 to 86 ps after one period, and a falling one more than 118 to 122 ps after it. The two edges of the line also differ, by up to 50 ps, in an order that changes with the codes and the supply. At the stale case's codes the reference line, with its threshold loads, has its falling edge 28 ps behind the rising one, while the detect line near its trip has its rising edge 18 ps behind. The reference line therefore turns late at a mean delay about 20 ps longer than the detect line does, which lowers the trip by about 0.7 points against a reading of the mean delay.

## Fix

- Each output edge has a fit of its own, and the line reads late when either edge does.
- Each load adds its own delay to the bare line. The fine, threshold and trim delays are shares of the bare line's delay at fine 0 and nominal supply.
- The bare line and each load have their own supply factor at 0.90, 0.95, 1.0, 1.05 and 1.10 of nominal. Between two points the factor runs as a power of vtile, and beyond the ends the end power is kept.
- A sense case at the end of the deck ramps vtile from 2% above nominal to 3% below at len 4, with a period 90 ps shorter than that length's measured delay. It gives each edge's decision time as the midpoint between its longest early and its shortest late delay, to within about 2.5 ps, since a ramp step moves an edge by about 4.7 ps between its launches.

The deck now has 30 delay cases at a 5 ns period and the sense case, and took 5.8 to 6.7 CPU minutes at tt on a loaded machine, against 3.4 for the 16 cases before.

## Results

Delays at tt in ps, len 4 and trim 16, rising and falling output. The transistor figures come from build/stale3/explore, and the fit is the one of build/stale3/fit3.

| Codes and vtile | Transistor line | Fit |
| --- | --- | --- |
| Fine 0, 1.80 V | 1858.7, 1844.4 | 1862.4, 1838.4 |
| Fine 0, code 4, 1.80 V | 2029.5, 2025.4 | 2033.2, 2018.7 |
| Fine 254, 1.80 V | 2590.0, 2605.1 | 2590.2, 2595.4 |
| Fine 254, code 4, 1.80 V | 2747.1, 2793.6 | 2761.0, 2775.7 |
| Fine 72, 1.89 V | 1930.5, 1942.9 | 1928.8, 1938.2 |
| Fine 72, code 4, 1.89 V | 2092.8, 2120.5 | 2091.5, 2114.4 |
| Fine 72, 1.773 V | 2117.5, 2099.2 | 2116.8, 2094.9 |
| Fine 72, 1.71 V | 2240.4, 2202.5 | 2236.7, 2198.6 |
| Sense decision after a period | 84 to 86, 118 to 122 | 87.2, 119.6 |

Lock and trip at len 4. The detector bench's figures are from its run in build/detector2/steps50_tt_2.5, and the stale case's from the ramp, where the reference line turned late at 1.880 V and the detect line at 1.777 V.

| Case | Fit before | Fit now | Transistor |
| --- | --- | --- | --- |
| 2.5 ns, 1.80 V, code 2: lock fine, trip | 181, 2.83% | 225, 2.23% | 224, 2.26 to 2.66% (detector bench) |
| 2.5 ns, 1.80 V, code 4: lock fine, trip | 144, above 5% | 194, 4.66% | 194, 4.46 to 4.66% (detector bench) |
| 2.0 ns, fine 68, code 4: trip from the reference line's turn | 6.23% at fine 34 | 5.44% | 5.44% (ramp) |

The largest error left is at fine 254 with code 4, where the fit's edges lie 14 and 18 ps from the transistor's, because the fine and threshold loads on the same nodes do not add exactly.

Because the threshold loads add a fixed delay at a length, the trip follows the lock's place in the fine range as well as vtile. With this fit at tt and len 4, the 5% setting trips at 4.03 to 4.74% at 1.71 V, 4.58 to 5.26% at 1.80 V and 5.19 to 5.69% at 1.89 V over fine 239 down to 16, and the 2.5% setting at 2.01 to 2.89% over the same span.
