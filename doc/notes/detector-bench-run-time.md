# Detector bench run time

## Seen

The detector bench locked the two lines with a controller of its own (577 lines of SystemVerilog in d_cosim), then trimmed the detect line, relocked at each threshold and ran six droop ramps in one transient. A run took 141 to 309 cycles at 1.6 to 2.6 CPU seconds a cycle, 232 to 485 CPU seconds nominally (build/detector3/last_*) and 253 to 530 in the 36 runs of the clean-clone CI run of commit ab4668f. With those runs CI took 116 of its 120 minutes, so the bench was registered as detector_deck and its rows stood in `signoff/pending`.

## Cause

The tap table (23 to 31 cycles), the six ramps (about 45 to 60) and the end of the run alone came to more than the 60 to 90 cycles that two to three CPU minutes allow. The first lock estimate from the table missed by up to 38 codes at ss_1v71_125c with 1.25 ns, and a trim estimate from the table failed on the trim DAC's non-monotonic 15 to 16 carry, so the searches could not be cut further.

## Fix

The detector changed under LM2 and LM3. Each line locks itself with its threshold switched in, so there is no trim and no relock at each threshold. Both lines are locked side by side by the product's DLL (`rtl/wale_detector.sv`) with a short read interval, and the ramps run at the lock and one code either side. The bench is back in signoff as `detector`.

## Result

The CPU of a run of the rebuilt bench comes from this change's runs.
