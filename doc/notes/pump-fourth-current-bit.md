# Fourth pump current bit

## Seen

With each switched-off band plate held by a pfet, the vco bench gave a Kvco of 0.365 per volt at 800 MHz at ss_1v71_125c. The logic bench's gain_at_corners case then gave 0.828 of the design loop gain at N = 16 against a tolerance of 8% (build/logic_tt_heldplates in the main tree), on the top current code in either band.

## Cause

The eight codes ran from 26.2 to 57.2 uA at tt, and that band needed about 69 uA.

## Fix

A fourth code bit, icp3, switches a leg of 12 units in the source and the sink. The icp0 and icp1 legs went from 4 and 8 units to 3 and 6, and the diode units that icp2 removes from 4 to 6, so icp2 scales every leg by 13/7. The sixteen codes give 22.2 to 69.4 uA at tt in steps of 6 to 10%, rising in the order 0 to 3, 8 to 11, 4 to 7 and 12 to 15. Code 4 conducts through the same devices as before (40.93 uA), so the loop bench's runs at that code stay valid. Calibration ranks the codes by a swap of two bits and compares the count spread with the fifteen boundaries between neighbours, and the model follows it.

## Result

All fifteen cases of the logic bench pass at tt (build/logic_tt_icp3). Gain over design is 0.955 and 0.999 at the tt Kvco, 1.005 and 1.010 at ss and 0.973 and 1.029 at ff, for N = 16 and N = 8.
