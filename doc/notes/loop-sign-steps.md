# Sign run with one reference step

## Seen

The first repaired sign run started 200 ps late and stepped the reference by -400 ps at cycle 6. In the clean-clone signoff run it judged 5, 6 and 6 cycles up at tt, ss_1v71_125c and ff_1v89_m40c, but only 3 down, short of the five that the check needs.

## Cause

The loop removes half the error or more each cycle (at tt the start error went -202, -93, -30 and 0 ps), so one step gives three or four judged cycles.

## Fix

The run starts 300 ps late and steps the reference by -400, +400 and -400 ps at cycles 3, 6 and 9, so each sign gets two runs of three cycles. A test puts this stimulus through a loop that removes 30, 50 or 70% of the error each cycle and needs five judged cycles of each sign. step_error_pct is taken over all twelve cycles, with the same start and steps given to the model.

## Result

Loop bench, whole transistor deck (build/loop2): 6 cycles judged each way and 0 wrong-way cycles at all three corners, with step_error_pct of 12.3%, 12.5% and 8.3% at tt, ss_1v71_125c and ff_1v89_m40c. The model and the transistors differ most in cycles 1 to 3 (up to 49 ps at tt) and agree within 31 ps from cycle 6 on.
