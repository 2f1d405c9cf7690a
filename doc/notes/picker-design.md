# Phase picker and output buffer

The picker drives clk_pick from exactly one of the ring's ten phases. Each phase has its own select stage, and the selects form a one-hot ring. A select is set or cleared only while its own phase is low, so the NAND-NAND combiner never passes a partial pulse. Moving the select from phase k to phase k+1 between two rising edges lengthens that output period by one phase step, T/10.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| ph0 to ph9 | input | Ring phases, ph(k+1) T/10 after ph(k) |
| stretch_req | input | Asynchronous stretch request from the detector |
| clk_pick | output | Selected phase, into wale_outbuf |
| stretch | output | High while a turn is in progress |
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
- The request goes through two static flops, the first on the falling edge of ph0 and the second on the rising edge. go changes just after a rising edge of ph0 and has to settle before ph1 falls. The second flop has its own clock inverters on ph0 and settles within 0.3T of the rising edge at every corner (see picker-ss-latency.md).
- stretch is the inverse of the phase 0 select. It drops for one output cycle between two turns that follow each other.

The first stretched period begins with the rising edge of ph0 that clocks the second flop. A request that just misses a falling edge of ph0 therefore waits 1.5 cycles, and the delay through the combiner comes on top.

## Phase 0 mask

Phase 0 passes while pick0 is high, which is a NOR of the stage 0 select complement, sel1 and the second enable flop. sel1 releases phase 0 directly, because waiting for sel0 to clear and then for an inverter took longer than the 0.4T between ph1 falling and ph0 rising at ss (see picker-phase0-release.md).

## Clock gate and reset

- clk_en goes through two static flops, on the rising and then the falling edge of ph0. The second one masks phase 0 only. A turn in progress runs to its end, so the gate closes at most one turn (ten stretched periods) plus about two cycles after clk_en falls. The last step of that turn, back to phase 0, is then not seen at the output. The gate opens about two cycles after clk_en rises, with a full ph0 pulse.
- No new turn starts while the gate is closed, because go also needs the enable.
- rst_n low closes the gate through the same flops, deselects stages 1 to 9 at the next falling edge of their own phase, and forces stage 0 once the gate has closed. A turn in progress is cut short, and the pulse in flight is finished. clk_pick is low within about two cycles.
- Reset works on the running phases. The ring runs whenever vdda is up, and the select state is dynamic, so a stopped ring needs a reset after it restarts. Before the ring runs, clk_pick can take any level.

## Loads on the ring

Every phase input sees the same gates: the clock inputs of its stage, one NAND input, and either the synchronizer clock inverter (ph0) or a dummy of it (ph1 to ph9). The combiner tree gives every phase the same stack positions and loads (see picker-stack-position.md). The loads that ph0 drives outside the picker are matched inside wale_vco (see picker-phase-loads.md).

## Limits

- The hand-over between two stages has to finish in 0.4T. The clearing devices of every slave are 1.26 um for this, and phase 0 is released by sel1 directly.
- The duty cycle at clk_tile moves with the corner, because the falling path through the stacks slows down more than the rising one.
- A select can be lost or doubled only if stage 1 samples go while it is still moving, which needs the second request flop to stay metastable for about half a period. Stage 0 is cleared by stage 1 and never by itself, so a start can't leave two phases selected.
- The picker has 646 transistors: 42 in each of the ten stages, 16 in each of the four synchronizer flops and 162 at the top level. About 110 of them are the combiner, and 18 are the phase load dummies.

## Testbenches

The picker bench (benches/picker.py, `signoff sim signoff/wale.toml picker`) runs wale_bias, wale_vco, wale_picker and wale_outbuf, with clk_tile into a kit clkbuf_16 and 100 fF, and ph0 also loaded by its wale_top fan-out. A short search at the start of each run finds the band and control voltage for 800 MHz and for 400 MHz on the ring itself. At each frequency the run then holds reset, opens the gate, holds one request over two back-to-back turns, sends ten short requests 0.7T apart during the second turn (so their edges fall in every tenth of the ph0 cycle and at most select positions), and closes the gate before that turn ends. Requests, enable and reset come from kit buffers through 50 ohm with 100 ps edges.

The figures are measured by model/picker.py:

| Figure | Meaning |
| --- | --- |
| stretch_error_pts | Worst distance of a stretched period from 1.1 of nominal, in points of nominal |
| min_pulse_pct | Shortest pulse, high or low, at clk_tile, in % of nominal, gate entry and exit included |
| irregular_periods | Periods neither nominal nor stretched by one step, turns that end away from phase 0, runts, and a gate that fails to close low |
| sync_settle_ps | Time from ph0 rising to the second request flop within 10% of its rail, worst edge, at 800 MHz |
| latency_cycles | Worst time at clk_pick from a request to the start of the first stretched period, for a request that just misses the capture edge |

Nominal is the ring's own period, taken from ph0 over the same window.

benches/picker.sp is the older block deck. It drives the ten phases at 800 MHz from ideal pulses through 50 ohm and a kit inverter, and adds a request with stretch_en low and a reset during a turn.

## Results

Nominal runs of the picker bench (schematic, no mismatch), worst of 800 and 400 MHz unless marked:

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| Ring frequency, 800 MHz setting (MHz) | 807.4 | 804.9 | 810.6 |
| Stretch error (points) | 0.48 | 0.39 | 0.57 |
| Shortest pulse (% of nominal) | 49.5 | 47.8 | 48.9 |
| Irregular periods | 0 | 0 | 0 |
| Second request flop settle at 800 MHz (ps) | 227 | 292 | 181 |
| Worst latency at clk_pick (cycles) | 1.80 | 1.88 | 1.74 |
| Worst latency at clk_tile (cycles) | 1.92 | 2.04 | 1.84 |
| CPU time of the run (minutes) | 2.9 | 2.6 | 6.7 |

With mismatch the stretch error misses the 1.5-point limit at every corner, while the shortest pulse and the irregular count hold. The samples below ran the bench script directly on the corner's header with mismatch switched on and the sample's seed, one at a time:

| Corner | Sample | Stretch error (points) | Shortest pulse (%) | Irregular periods |
| --- | --- | --- | --- | --- |
| tt | 1 | 2.77 | 46.5 | 0 |
| tt | 2 | 2.38 | 49.6 | 0 |
| tt | 3 | 1.51 | 47.9 | 0 |
| tt | 4 | 2.56 | 48.2 | 0 |
| ss_1v71_125c | 1 | 3.30 | 48.0 | 0 |
| ss_1v71_125c | 2 | 2.04 | 48.3 | 0 |
| ss_1v71_125c | 3 | 1.71 | 47.8 | 0 |
| ss_1v71_125c | 4 | 2.61 | 47.9 | 0 |
| ff_1v89_m40c | 1 | 2.38 | 45.5 | 0 |
| ff_1v89_m40c | 2 | 2.46 | 48.2 | 0 |

Most of the error is already at the picker inputs (see picker-mismatch-step.md).

The search deck carries a lumped stand-in for the picker's inputs, and the runs land 0.6 to 1.3% above 800 MHz. The figures are taken against the ring's own period. At ss the worst latency at clk_tile is 2.04 cycles, of which 0.53 is the delay from ph0 through the combiner and the output buffer.
