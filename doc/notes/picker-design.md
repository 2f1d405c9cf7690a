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

## Turns

- Stages 2 to 9 and stage 0 always take a select that sits on the stage before them. Once a select has left phase 0, it steps forward every output cycle until it is back at phase 0.
- Only stage 1 also needs go, which is the synchronized request and the synchronized clock enable. A request still high when the select comes back to phase 0 starts the next turn at once, and the stretched periods continue without a nominal one between them.
- The request goes through two static flops, the first on the falling edge of ph0 and the second on the rising edge. go changes just after a rising edge of ph0 and has to settle before ph1 falls. At tt it does so with a wide margin, and at ss it arrives only 200 ps early.
- stretch is the inverse of the phase 0 select. It drops for one output cycle between two turns that follow each other.

The first stretched period at clk_tile begins 1.68 output cycles after stretch_req rises at tt, in the worst of the five requests of the bench. The figure includes about 0.4 cycle of delay through the picker and the output buffer. At ss it is 3.04 cycles (see picker-ss-latency.md).

## Clock gate and reset

- clk_en goes through two static flops, on the rising and then the falling edge of ph0. The second one masks the phase 0 select only. A turn in progress runs to its end, so the gate closes at most one turn (ten stretched periods) plus about two cycles after clk_en falls. The gate opens about two cycles after clk_en rises, with a full ph0 pulse.
- No new turn starts while the gate is closed, because go also needs the enable.
- rst_n low closes the gate through the same flops, deselects stages 1 to 9 at the next falling edge of their own phase, and forces stage 0 once the gate has closed. A turn in progress is cut short, and the pulse in flight is finished. clk_pick is low within about two cycles.
- Reset works on the running phases. The ring runs whenever vdda is up, and the select state is dynamic, so a stopped ring needs a reset after it restarts.

## Loads on the ring

Every phase input sees the same gates: one NAND input and the clock inputs of its stage. The synchronizer clocks are buffered from the inverted ph0 inside stage 0, so ph0 is not loaded more than the other phases. The combiner tree gives every phase the same stack positions and loads (see picker-stack-position.md).

## Limits

- The hand-over between two stages has to finish in 0.4T. At ss and 800 MHz the old select is cleared about 50 ps before its phase rises again (see picker-slow-handover.md).
- The duty cycle at clk_tile moves with the corner, from 48.0% high at ff to 54.7% high at ss, because the falling path through the stacks slows down more than the rising one.
- A select can be lost or doubled only if stage 1 samples go while it is still moving, which needs the second request flop to stay metastable for about half a period. Stage 0 is cleared by stage 1 and never by itself, so a start can't leave two phases selected.
- The picker has 462 transistors: 26 in each of the ten stages, 16 in each of the four synchronizer flops and 138 at the top level. About 110 of them are the combiner.

## Results

benches/picker.sp drives the ten phases at 800 MHz through 50 ohm and a kit inverter, with clk_tile loaded by a clkbuf_16 and 100 fF. It holds reset first, opens the gate, and then runs a short request, a request held over two turns, a gate that closes during a turn, a request with stretch_en low, and a reset during a turn.

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| Nominal period (ns) | 1.2500 | 1.2499 | 1.2500 |
| Stretched period (ns) | 1.3750 | 1.3749 | 1.3750 |
| Stretch error (points) | 0.09 | 0.18 | 0.07 |
| Shortest pulse (% of nominal) | 49.0 | 45.3 | 48.0 |
| Irregular periods | 0 | 0 | 0 |
| Latency (output cycles) | 1.68 | 3.04 | 1.61 |
| Picker power (mW) | 0.33 | 0.30 | 0.35 |
| Output buffer power (mW) | 0.39 | 0.36 | 0.43 |

Every corner ran the nominal models without mismatch. The shortest pulse at ss comes from the duty cycle and leaves little room for the mismatch samples of the specification's row.
