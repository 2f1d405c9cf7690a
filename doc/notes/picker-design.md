# Phase picker and output buffer

The picker drives clk_pick from exactly one of the ring's ten phases. Each phase has its own select stage, and the selects form a one-hot ring. A select is set or cleared only while its own phase is low, so the NAND-NAND combiner never passes a partial pulse. Moving the select from phase k to phase k+1 between two rising edges lengthens that output period by one phase step, T/10.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| ph0 to ph9 | input | Ring phases, ph(k+1) T/10 after ph(k) |
| late_a, late_b | input | Decisions of the two lines' sense amplifiers, each held for one ph0 cycle |
| clk_pick | output | Selected phase, into wale_outbuf |
| stretch | output | High while a turn is in progress |
| detect_a, detect_b | input | Line enables from the logic, low while that line is in its read window |
| stretch_en | input | Request enable, active high |
| clk_en | input | Clock gate, clk_pick held low while low |
| rst_n | input | Asynchronous reset, active low |
| vdda, vssa | supply | 1.8 V analog supply |

wale_outbuf has the ports clk_pick, clk_tile, vdda and vssa. It is two inverters (fanout about 4 each) into the clkbuf_16 input and 100 fF of wire.

## Select stages

Each stage holds its select in a C2MOS master-slave flop clocked by its own phase. The master is open while the phase is high, and the slave is open while it is low, so sel changes just after the falling edge. The slave is a clocked NOR of the master and the next stage's select, so a stage lets go of its select as soon as its successor takes it. Exactly one stage stays selected, and the hand-over happens while both phases are low.

A stage takes the select from a hold latch on the previous stage, which is open while that phase is high. The latch is frozen before the previous select can change, so a select moves at most one phase per output cycle even though the next stage samples only T/10 later.

The master, the slave output and the hold latch are dynamic while their clock is off. Each has a keeper, a minimum inverter and a clocked inverter that is on only while the driver is off, so a keeper never fights its driver and a node left near mid-rail is pulled to a rail within the same half cycle.

## Turns

- Stages 2 to 9 and stage 0 always take a select that sits on the stage before them. Once a select has left phase 0, it steps forward every output cycle until it is back at phase 0.
- Only stage 1 also needs go, which is the synchronized request and the synchronized clock enable. A request still high when the select comes back to phase 0 starts the next turn at once, and the stretched periods continue without a nominal one between them.
- The request is (late_a and detect_a) or (late_b and detect_b), gated by stretch_en and rst_n. The static inputs form one enable for each line, so the late inputs meet only a two-high AOI gate, which turns about 95 ps after late rises at ss. A line in its read window is masked there, so its readings with the threshold switched in never start a turn.
- The request goes through two static flops, the first on the rising edge of ph7 and the second on the rising edge of ph0. A sense amplifier's late output settles up to about 0.65 ns after ph0 rises near the trip, which is 0.52T at 800 MHz, so the first flop waits until 0.7T. The flop's output then has 0.3T, less its clock-to-output delay, to reach the second flop. go changes just after a rising edge of ph0 and has to settle before ph1 falls. The second flop has its own clock inverters on ph0 and settles within 0.3T of the rising edge at every corner (see the note One cycle of extra latency at ss).
- stretch is the inverse of the phase 0 select. It drops for one output cycle between two turns that follow each other.

The first stretched period begins with the rising edge of ph0 that clocks the second flop. A request that just misses a rising edge of ph7 therefore waits 1.3 cycles, and the delay through the combiner comes on top. A decision that settles by 0.52T is taken in its own cycle and starts the turn about half a cycle later.

## Phase 0 mask

Phase 0 passes while pick0 is high, which is a NOR of the stage 0 select complement, sel1 and the second enable flop. sel1 releases phase 0 directly, because waiting for sel0 to clear and then for an inverter took longer than the 0.4T between ph1 falling and ph0 rising at ss (see picker-phase0-release.md).

## Clock gate and reset

- clk_en goes through two static flops, on the rising and then the falling edge of ph0. The second one masks phase 0 only. A turn in progress runs to its end, so the gate closes at most one turn (ten stretched periods) plus about two cycles after clk_en falls. The last step of that turn, back to phase 0, is then not seen at the output. The gate opens about two cycles after clk_en rises, with a full ph0 pulse.
- No new turn starts while the gate is closed, because go also needs the enable.
- rst_n low closes the gate through the same flops, deselects stages 1 to 9 at the next falling edge of their own phase, and forces stage 0 once the gate has closed. A turn in progress is cut short, and the pulse in flight is finished. clk_pick is low within about two cycles.
- Reset works on the running phases. The ring runs whenever vdda is up, and the select state is dynamic, so a stopped ring needs a reset after it restarts. Before the ring runs, clk_pick can take any level.

## Loads on the ring

Every phase input sees the same gates: the clock inputs of its stage, one NAND input, and one inverter of the same size, which is the synchronizer clock inverter on ph0, the capture clock inverter on ph7 and a dummy on the other eight phases. The combiner tree gives every phase the same stack positions and loads (see picker-stack-position.md). The loads that ph0 drives outside the picker are matched inside wale_vco (see picker-phase-loads.md).

## Limits

- The hand-over between two stages has to finish in 0.4T. The clearing devices of every slave are 1.26 um for this, and phase 0 is released by sel1 directly.
- The duty cycle at clk_tile moves with the corner, because the falling path through the stacks slows down more than the rising one. The last NOR's series pfets are sized so that phase 0 is high for about 51% of the period at ss_1v71_125c and 48% at ff_1v89_m40c at 800 MHz (see the note Short low pulse at ss).
- A select can be lost or doubled only if stage 1 samples go while it is still moving, which needs the second request flop to stay metastable for about half a period. Stage 0 is cleared by stage 1 and never by itself, so a start can't leave two phases selected.
- The picker has 666 transistors: 42 in each of the ten stages, 16 in each of the four synchronizer flops and 182 at the top level. About 110 of them are the combiner, 24 are the line enables and the request gate, and 16 are the phase load dummies.
- At ss_1v71_125c and 800 MHz the first request flop takes a late edge in its own cycle up to 0.58T after ph0 rises (see the note Request setup at ss). A later edge is taken one cycle later.

## Testbenches

The picker bench (benches/picker.py, `signoff sim signoff/wale.toml picker`) runs wale_bias, wale_vco, wale_picker and wale_outbuf, with clk_tile into a kit clkbuf_16 and 100 fF, and ph0 also loaded by its wale_top fan-out. A short search at the start of each run finds the band and control voltage for 800 MHz and for 400 MHz on the ring itself. Each run then holds reset and opens the gate.

- At 800 MHz the request comes on late_a, with late_b low and both detect inputs high. It is held over two back-to-back turns, ten short requests 0.7T apart fall in the second turn (so their edges visit the tenths of the ph0 cycle and most select positions), and the gate closes before that turn ends.
- At 400 MHz the request comes on late_b for one turn, with the ten short requests in it, and the gate closes before the turn ends. Meanwhile late_a reads late for two cycles in every four with detect_a low. Its first late reading falls between the gate opening and the request, so a turn that line A starts through the mask has no request before it and is counted as irregular. A copy of the deck with detect_a held high gave one such turn and one irregular period at tt.

Requests, enables and reset come from kit cells through 50 ohm with 100 ps edges, and each late input carries 6 fF of route. The runs take 100 time points a cycle (see the note Time step of the picker bench).

The figures are measured by model/picker.py:

| Figure | Meaning |
| --- | --- |
| stretch_error_pts | Worst distance of a stretched period from 1.1 of nominal, in points of nominal |
| min_pulse_pct | Shortest pulse, high or low, at clk_tile, in % of nominal, gate entry and exit included |
| irregular_periods | Periods neither nominal nor stretched by one step, turns that end away from phase 0, stretch runs with no request before them, runts, and a gate that fails to close low |
| sync_settle_ps | Time from ph0 rising to the second request flop within 10% of its rail, worst edge, at 800 MHz |
| latency_cycles | Worst time at clk_pick from a request to the start of the first stretched period, for a request that just misses the rising edge of ph7 |

Nominal is the ring's own period, taken from ph0 over the same window.

benches/picker.sp is the older block deck. It drives the ten phases at 800 MHz from ideal pulses through 50 ohm and a kit inverter, sends its requests on late_a, and adds a request with stretch_en low and a reset during a turn.

## Results

Nominal runs of the picker bench (schematic, no mismatch), worst of 800 and 400 MHz unless marked:

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| Ring frequency, 800 MHz setting (MHz) | 807.9 | 804.6 | 811.0 |
| Stretch error (points) | 0.38 | 0.43 | 0.38 |
| Shortest pulse (% of nominal) | 48.8 | 49.1 | 47.9 |
| Irregular periods | 0 | 0 | 0 |
| Second request flop settle at 800 MHz (ps) | 221 | 288 | 172 |
| Second request flop settle at 800 MHz (share of T) | 0.18 | 0.23 | 0.14 |
| Worst latency at clk_pick (cycles) | 1.60 | 1.69 | 1.53 |
| Worst latency at clk_tile (cycles) | 1.72 | 1.84 | 1.63 |
| CPU time of the run (minutes) | 2.52 | 1.97 | 2.54 |

The worst latency is that of a request which just misses a rising edge of ph7, and it falls at 800 MHz. The first request flop moved from the falling edge of ph0 to the rising edge of ph7, which took about 0.2 cycles off the latency at every corner (1.80, 1.88 and 1.74 cycles at clk_pick before). The CPU time is that of the whole run while other runs shared the machine, and it moves by 15 to 25% with the load. The bench as it stood before, at 50 points a cycle and 35 cycles at each frequency, took 1.51, 2.03 and 3.58 minutes at the three corners on the same machine.

With mismatch the stretch error misses the 1.5-point limit at every corner, while the shortest pulse and the irregular count hold. The samples below are `signoff sim` runs of the bench with its eight mismatch samples at each corner:

| Corner | Stretch error (points) | Shortest pulse (%) | Irregular periods | Worst latency at clk_pick (cycles) |
| --- | --- | --- | --- | --- |
| tt | 1.43 to 3.32 | 46.5 to 48.2 | 0 | 1.58 to 1.62 |
| ss_1v71_125c | 1.59 to 3.27 | 45.6 to 49.3 | 0 | 1.68 to 1.71 |
| ff_1v89_m40c | 1.33 to 2.99 | 46.1 to 47.5 | 0 | 1.52 to 1.55 |

Most of the error is already at the picker inputs (see picker-mismatch-step.md).

The search deck carries a lumped stand-in for the picker's inputs, and the runs land 0.6 to 1.3% above 800 MHz. The figures are taken against the ring's own period. At ss the worst latency at clk_tile is 1.84 cycles, of which 0.54 is the delay from ph0 through the combiner and the output buffer.
