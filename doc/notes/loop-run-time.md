# Closed-loop transistor run time

## Seen

The plan estimated 25 minutes a corner for the whole transistor deck, settling 1 us at 50 steps a cycle and measuring 25 reference cycles at 200 steps a cycle. A shortened run of the `loop` deck at tt (0.25 us at 50 steps a cycle, then three cycles at 200) ran at about 3.4 s of CPU a nanosecond in the coarse part and 13.5 s a nanosecond in the fine part, after about 90 s of netlist expansion. The full run is therefore about 57 minutes of settling and 110 minutes of measurement, close to three hours a corner.

The one run of the whole deck at tt (111 CPU minutes on a loaded machine) locked at 0.743 us and held, but its 25 measured cycles came right after the change to 200 steps a cycle. That change moves the simulated ring by about 0.5%, and the loop was still pulling in through them (5 count errors).

## Cause

- The deck holds about 1,550 MOSFETs (the picker 462, the two delay lines 420, the divider 221, the ring 146), and each Newton iteration costs about 11 ms in the kit's BSIM4 models.
- The XSPICE bridges of the co-simulated lock detector make ngspice lower trtol to 1, which doubled the rejected time points in a 12 ns comparison (277 against 15).
- The simulated ring frequency depends on the time step, so a run that changes its step part way re-settles.

## Fix

- `.options xtrtol=7` keeps trtol at 7 with the bridges present in the whole deck, and KLU with vntol of 0.1 mV and abstol of 0.1 nA saved about 20% more.
- Every transistor run keeps one step from start to end, and the open-loop run that places the preset runs at the same step.
- The bench is the specification's two-run fallback. A settling run with the ring and divider behavioural gives the lock time. Two short runs of the whole deck, side by side, give the in-lock figures: a sign run of twelve reference cycles with three reference steps, and a quiet run of ten cycles whose last eight are measured. Every run of the whole deck starts its ring from the last state of a 500 ns run of the ring alone.
- Each run prints its own CPU minutes, and the bench prints its total. `make loop-full` runs the whole deck from a 2 ns error at one step for the record.

## Where the bench's CPU went

With the fix above the bench took 83.3, 86.1 and 94.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop2), and 91 to 100 in the clean-clone signoff run. The tt run of build/loop2 split as follows.

| Stage | CPU minutes | What it ran |
| --- | --- | --- |
| vco bench | 1.2 | six bands at three control voltages, to choose the band |
| ring warm-up | 2.3 | 500 ns of the ring alone at 100 steps a cycle |
| open loop | 9.2 | 85 ns of the whole deck, divider released at 25 ns |
| settling | 11.8 | 2.5 us of the behavioural loop at a 25 ps maximum step, 110,733 time points |
| sign | 28.7 | 290 ns of the whole deck, 23,071 time points |
| quiet | 27.2 | 267 ns of the whole deck, 21,460 time points |
| model fit | 2.9 | block decks, beside the ring and open-loop runs |

We timed one short run of the whole deck with `rusage` (tt, 50 ps of transient). Of its 87 s, 75 s went into the operating point: the direct solution fails, and dynamic gmin stepping takes 929 iterations at about 80 ms each. Every run of the whole deck pays this once. After it, a time point costs about 2.5 iterations, and the number of points is set by the maximum step, so a run's cost is the operating point plus its length in nanoseconds times the steps a ring cycle.

Part of each run of the whole deck was never judged. The divider and pump were released at 25 ns, so the first feedback edge came at 44 ns. The quiet run led its eight measured cycles with three more, whose phase error rose from -6 to 50 ps over the first two (tt) and then held.

## Cuts

- The closed runs are seeded by `.nodeset` with the open-loop run's first solution, all nodes of the top but those set by `.ic`. The short run above then took 50 iterations and 16.6 s in place of 969 iterations and 87 s, and reached the same solution to within 2 uV at every node of the top.
- The divider and pump are released at 5 ns in place of 25 ns in every run of the whole deck. The ring starts warm from its own run, and in the top it ran within 0.1% of its later frequency from 5 ns on while the divider was held.
- The open-loop run stops 45 ns after the release, and the ring's frequency is read from its last three 10 ns windows. The ring speeds up by about 0.1% over some 20 ns after the divider starts, so we kept 15 ns of margin before the first window over the 30 ns that the three windows need.
- The quiet run leads its measured cycles by two cycles in place of three. On the quiet runs of build/loop2 a lead of two gives the same figures within the run-to-run scatter (table below), while a lead of one takes in the first cycle's rise and gives up to 1.3 ps more period deviation and up to 13 dB more spur.
- Every run of the whole deck and the ring warm-up take 75 steps a ring cycle in place of 100. The ring's speed moves with the step, but the preset is calibrated at the step of the runs that use it.
- The settling run takes a 100 ps maximum step in place of 25 ps, because the behavioural ring bounds the step to a point just past each of its crossings. At this step it keeps the trtol of 1 that the bridges set. With trtol at 7 the loop never locked at a 100 or 250 ps maximum step, and at 100 ps vctrl jumped by 310 mV in the fourth reference cycle.

| Quiet run lead (build/loop2) | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| spur, lead 3 | -64.1 dBc | -72.6 dBc | -65.4 dBc |
| spur, lead 2 | -64.9 dBc | -70.7 dBc | -65.2 dBc |
| spur, lead 1 | -60.8 dBc | -59.3 dBc | -65.2 dBc |
| period deviation, lead 3 | 6.23 ps | 6.69 ps | 5.46 ps |
| period deviation, lead 2 | 6.28 ps | 7.19 ps | 5.46 ps |
| period deviation, lead 1 | 7.50 ps | 7.88 ps | 5.79 ps |

| Settling run at tt (loop2 deck) | Lock time | Final error | Time points | CPU minutes |
| --- | --- | --- | --- | --- |
| 25 ps, trtol 7 | 1.342 us | 30.2 ps | 110,733 | 11.8 |
| 50 ps, trtol 7 | 1.362 us | 26.1 ps | 62,612 | 8.8 |
| 100 ps, trtol 7 | no lock | | 38,550 | 6.1 |
| 250 ps, trtol 7 | no lock | | 29,998 | 6.0 |
| 100 ps, trtol 1 | 1.322 us | 31.3 ps | 44,897 | 8.3 |

The lock times differ by one reference cycle either way, which is the criterion's own grain. The trial runs ran two at a time beside other benches, so their CPU minutes are high by an unknown share.

## Results

Loop bench, `signoff sim signoff/wale.toml loop --corner C`, before (build/loop2) and after the cuts (build/loop3). The tt run ran alone and the ss run beside the ff run, which was stopped (below).

| Figure | tt before | tt after | ss_1v71_125c before | ss_1v71_125c after |
| --- | --- | --- | --- | --- |
| lock_time_us | 1.342 | 1.322 | 0.983 | 0.863 |
| settling final error | 30.2 ps | 32.1 ps | 39.9 ps | 44.1 ps |
| sign_errors | 0 | 0 | 0 | 0 |
| cycles judged up, down | 6, 6 | 6, 6 | 6, 6 | 6, 6 |
| step_error_pct | 12.3 | 11.7 | 12.5 | 11.8 |
| spur | -64.1 dBc | -65.4 dBc | -72.6 dBc | -66.8 dBc |
| period deviation | 6.23 ps | 6.14 ps | 6.65 ps | 7.17 ps |
| power | 5.43 mW | 5.55 mW | 4.99 mW | 5.09 mW |
| count errors in 20 cycles | 0 | 0 | 0 | 0 |
| quiet-run offset | 38.8 ps | 41.4 ps | 46.7 ps | 41.5 ps |
| spread about the offset | 12.5 ps | 12.7 ps | 16.1 ps | 15.3 ps |

| CPU minutes | tt before | tt after | ss_1v71_125c before | ss_1v71_125c after |
| --- | --- | --- | --- | --- |
| vco bench | 1.2 | 1.3 | 1.9 | 1.6 |
| ring warm-up | 2.3 | 2.3 | 4.3 | 2.2 |
| open loop | 9.2 | 5.4 | 11.1 | 5.6 |
| settling | 11.8 | 8.4 | 13.7 | 8.5 |
| sign | 28.7 | 21.5 | 25.8 | 22.4 |
| quiet | 27.2 | 18.5 | 24.5 | 19.2 |
| model fit | 2.9 | 4.0 | 4.7 | 3.9 |
| whole bench | 83.3 | 61.5 | 86.1 | 63.6 |

Every row of the bench is met at both corners, and no run took more than 22.4 CPU minutes. At ss_1v71_125c the spur rose by 5.8 dB and the period deviation by 0.5 ps, of which the shorter lead gave 1.9 dB and 0.5 ps on the quiet run of build/loop2. The ss run also had a delay line changed since the tt run (threshold and trim loads), which loads ph0 in these runs.

At ss_1v71_125c the lock output rose at 0.743 us in both runs. The lock time moved by six reference cycles because the settled final error moved by 4 ps, and the phase error enters the 50 ps band about it on the slow tail of the loop, a few picoseconds a cycle.

## Operating point at ff

The ff_1v89_m40c run failed in its open-loop run. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which had taken 21 CPU minutes when we stopped it. We ran the same deck for 50 ps in three ways. With the previous run's netlist and the new ring state it failed the same way. With the new netlist and the ring state of build/loop2 it reached its operating point by dynamic gmin stepping. So the cause was the ring state. It was taken at the warm-up run's last time point, where ph0 stood at 1.21 V mid-edge, and the step change had moved that point.

The ring state is now taken in the middle of ph0's last low half-cycle. Taken so from the same warm-up runs, it gave an operating point by dynamic gmin stepping at all three corners (105, 162 and 140 CPU seconds at ff_1v89_m40c, tt and ss_1v71_125c, on a loaded machine). The tt and ss_1v71_125c results above were run with the state at the last time point, and the ff corner has not been run through the whole bench since.

Still open: a leaner picker, divider and delay line would cut the whole-deck runs roughly in proportion to their device count, and the open-loop run's own operating point (about 1.5 CPU minutes) has no earlier solution to start from.
