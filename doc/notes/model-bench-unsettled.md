# Model bench: a response that does not settle

## Seen

With 70 pump diode units in place of 7, the model bench at tt stopped with "the step response of N = 11 ends at 1.0018 of the step" and printed no settle_us. The loop there had 0.67 to 0.71 MHz of bandwidth and up to 3.2 dB of peaking at N = 8 to 10, so the step response at N = 11 was still ringing at the end of the 300-cycle window of `closed_loop`. A ratio write that failed to settle within 6 us would have stopped the bench the same way.

## Cause

Both analyses raised `NotSettled`, and the bench treated it as a failed measurement.

## Fix

- `closed_loop` runs a step response that has not settled on, doubling its window up to 2400 reference cycles (48 us), and raises `NotSettled` only past that. The bench then prints a line naming the ratio and withholds bandwidth_mhz and peaking_db, so those rows fail for want of a figure.
- A ratio write still outside the 0.1% band at the end of its 6 us window is given the window's end as its settling time. The bench prints a line listing such writes, prints settle_unsettled_writes, and settle_us is then 6 us or more, which fails the row with a figure.
- A start-up estimate that does not lock is reported on a line and leaves cold_start_us and calibration_us out. No row reads them.

`test_bench_prints_a_failing_settle_time_when_a_write_does_not_settle` shortens the window to 0.5 us, so that all 72 writes fail, and checks the figure and the line. `test_closed_loop_runs_on_until_the_step_response_settles` checks that a 100-cycle window grows to the answer of a 1500-cycle one, and that a window capped at 100 cycles still fails.

## Result

With 70 diode units the model bench at tt (`signoff sim signoff/wale.toml model --corner tt` on a copy with the slip) now runs to its end. Every ratio's step response settles within the longer window and gives 0.52 to 0.73 MHz of bandwidth and 4.06 dB of peaking. Nineteen of the 72 writes are still outside the band after 6 us, the bench names them on one line, and settle_us is 6, so ratio_settling fails with a figure. With the planted slip of 40 units the same bench gives a settle_us of 3.24 us.
