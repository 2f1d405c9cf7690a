# Lock left over from calibration

## Seen

The directed Icarus test of wale_logic (tests/logic_unit_tb.sv, feedback edge 3 ns after the reference edge) showed lock high for one reference cycle as calibration ended. A read of STATUS straight after it gave lock low, and after a recal with ratio 8 programmed, the bench's wait for lock returned with the divider still at 16, the last ratio calibrated. The clock gate opens on the first lock after calibration, so it would have opened before the loop had moved to the programmed ratio.

## Cause

The lock state was cleared by the finish pulse, which is registered and comes one cycle after calibrating falls. In that cycle the output showed the lock that the sequencer had reached at ratio 16.

## Fix

The sequencer restarts the lock search in its last calibration cycle, on the same edge that ends calibration, so lock can only rise 32 quiet cycles later at the programmed ratio. All six cases of tests/test_logic_rtl.py pass with the fix.
