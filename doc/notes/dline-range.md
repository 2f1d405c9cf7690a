# Detector line range and fixed path

## Seen

The line must lock anywhere from 1.25 to 2.5 ns at every corner, and its stages spread from about 0.67 to 1.56 times their typical delay between ff_1v89_m40c and ss_1v71_125c, so at tt it must reach from about 0.75 ns to about 3.9 ns. With a master-slave toggle flop and a two-inverter output stage ahead of the shifter, clock to launch was 175 ps and tap to dl_out 200 ps at tt, and len 0 came to 1.2 ns. With the fixed path shortened, segment 0 still carried the fine and trim shares of the whole fixed path, and len 0 came to 0.92 ns.

## Cause

The fixed path alone used most of the shortest delay, and the loads that stood for it sat on segment 0's two stages.

## Fix

- A true single-phase toggle flop (118 ps for a rising launch, 25 ps for a falling one) and the shifter's set device driven from the tap node itself bring the fixed path to about 0.25 ns at tt.
- Segment 0 carries the fine shares of its own stages only. The fine span at len 0 is then 24%, which covers the 17% step to len 1.

## Result

benches/dline.sp (dline_deck), schematic, nominal models, len 0 at fine 0 and len 8 at fine 255.

| Corner | Shortest | Longest |
| --- | --- | --- |
| tt | 0.775 ns | 5.09 ns |
| ss_1v71_125c | 1.103 ns | 7.54 ns |
| ff_1v89_m40c | 0.553 ns | 3.63 ns |

The detector bench met line_shortest and line_longest in all 36 runs of the clean-clone CI run of commit ab4668f.
