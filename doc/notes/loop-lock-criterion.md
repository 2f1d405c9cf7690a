# Lock time of the settling run

## Seen

The first settling runs gave lock_time_us of 0.743, 0.743 and 0.742 us at tt, ss_1v71_125c and ff_1v89_m40c, while the ring's relative gain ran from 0.38 to 0.80 per volt. The figure was the lock detector's count of 32 quiet cycles and nothing else, so a loop still ringing by 0.8 ns would have passed. A record that stopped early with lock high also read as a held lock.

## Cause

- The run started with both filter capacitors at the fitted settled voltage, so only the phase error had to settle, and the lock output rises once the up and dn pulses are narrower than the PFD's window (about 1 ns), long before the phase error is small.
- The lock time was read from the last rise of the lock output alone, with no check that the record reached its stop time.

## Fix

- The settling run starts from the ladder tap nearest the settled voltage, with the preset switch closed and the pump held until the divider is released, as the sequencer does, and with a 2 ns phase error.
- lock_time_us is the later of the last rise of the lock output and the reference edge after which every phase error stays within 50 ps of its final value. The final value is the mean of the last ten cycles, and each of them must lie within 50 ps of it, so a loop still ringing at the end of the record fails.
- A record that ends before its stop time fails.

At tt (loop bench, settling run, schematic reference path, PFD, pump, filter and bias around a behavioural ring and divider) the run started from tap 5 (0.9 V) against a settled 0.896 V. The lock output rose at 0.742 us and the phase error was within 50 ps of its final 30.5 ps from 1.062 us, which is the lock time.
